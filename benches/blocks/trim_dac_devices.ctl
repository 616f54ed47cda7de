* trim_dac: largest voltage across two terminals of every MOS
* Written by scripts/gen_trim_dac.py, and sourced by the DAC's own benches after their runs.
.control
set lv_max = 0
set hv_max = 0
set lv_device = none
set hv_device = none
let across = vecmax(abs(v(iref) - v(iref)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xreference_dg
end
let across = vecmax(abs(v(iref) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xreference_ds
end
let across = vecmax(abs(v(iref) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xreference_gs
end
let across = vecmax(abs(v(iref) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xreference_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xreference_sb
end
let across = vecmax(abs(v(iref) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xreference_gb
end
let across = vecmax(abs(v(xdac.ptat) - v(iref)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xptat_sink_dg
end
let across = vecmax(abs(v(xdac.ptat) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xptat_sink_ds
end
let across = vecmax(abs(v(iref) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xptat_sink_gs
end
let across = vecmax(abs(v(xdac.ptat) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xptat_sink_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xptat_sink_sb
end
let across = vecmax(abs(v(iref) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xptat_sink_gb
end
let across = vecmax(abs(v(xdac.ptat) - v(xdac.ptat)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xptat_diode_dg
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xptat_diode_ds
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xptat_diode_gs
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xptat_diode_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xptat_diode_sb
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xptat_diode_gb
end
let across = vecmax(abs(v(i3) - v(xdac.ptat)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_3_dg
end
let across = vecmax(abs(v(i3) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_3_ds
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_3_gs
end
let across = vecmax(abs(v(i3) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_3_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_3_sb
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_3_gb
end
let across = vecmax(abs(v(xdac.shaper_input) - v(xdac.ptat)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaper_feed_dg
end
let across = vecmax(abs(v(xdac.shaper_input) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaper_feed_ds
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaper_feed_gs
end
let across = vecmax(abs(v(xdac.shaper_input) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaper_feed_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaper_feed_sb
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaper_feed_gb
end
let across = vecmax(abs(v(xdac.tail) - v(xdac.ptat)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtail_dg
end
let across = vecmax(abs(v(xdac.tail) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtail_ds
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtail_gs
end
let across = vecmax(abs(v(xdac.tail) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtail_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtail_sb
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtail_gb
end
let across = vecmax(abs(v(xdac.amplifier_mirror) - v(xdac.shaper_input)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xpair_input_dg
end
let across = vecmax(abs(v(xdac.amplifier_mirror) - v(xdac.tail)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xpair_input_ds
end
let across = vecmax(abs(v(xdac.shaper_input) - v(xdac.tail)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xpair_input_gs
end
let across = vecmax(abs(v(xdac.amplifier_mirror) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xpair_input_db
end
let across = vecmax(abs(v(xdac.tail) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xpair_input_sb
end
let across = vecmax(abs(v(xdac.shaper_input) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xpair_input_gb
end
let across = vecmax(abs(v(xdac.control) - v(xdac.shaper_feedback)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xpair_feedback_dg
end
let across = vecmax(abs(v(xdac.control) - v(xdac.tail)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xpair_feedback_ds
end
let across = vecmax(abs(v(xdac.shaper_feedback) - v(xdac.tail)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xpair_feedback_gs
end
let across = vecmax(abs(v(xdac.control) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xpair_feedback_db
end
let across = vecmax(abs(v(xdac.tail) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xpair_feedback_sb
end
let across = vecmax(abs(v(xdac.shaper_feedback) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xpair_feedback_gb
end
let across = vecmax(abs(v(xdac.amplifier_mirror) - v(xdac.amplifier_mirror)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xload_diode_dg
end
let across = vecmax(abs(v(xdac.amplifier_mirror) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xload_diode_ds
end
let across = vecmax(abs(v(xdac.amplifier_mirror) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xload_diode_gs
end
let across = vecmax(abs(v(xdac.amplifier_mirror) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xload_diode_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xload_diode_sb
end
let across = vecmax(abs(v(xdac.amplifier_mirror) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xload_diode_gb
end
let across = vecmax(abs(v(xdac.control) - v(xdac.amplifier_mirror)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xload_output_dg
end
let across = vecmax(abs(v(xdac.control) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xload_output_ds
end
let across = vecmax(abs(v(xdac.amplifier_mirror) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xload_output_gs
end
let across = vecmax(abs(v(xdac.control) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xload_output_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xload_output_sb
end
let across = vecmax(abs(v(xdac.amplifier_mirror) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xload_output_gb
end
let across = vecmax(abs(v(xdac.shaped) - v(xdac.control)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdriver_dg
end
let across = vecmax(abs(v(xdac.shaped) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdriver_ds
end
let across = vecmax(abs(v(xdac.control) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdriver_gs
end
let across = vecmax(abs(v(xdac.shaped) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdriver_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdriver_sb
end
let across = vecmax(abs(v(xdac.control) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdriver_gb
end
let across = vecmax(abs(v(xdac.shaped) - v(xdac.shaped)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaped_diode_dg
end
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaped_diode_ds
end
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaped_diode_gs
end
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaped_diode_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaped_diode_sb
end
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaped_diode_gb
end
let across = vecmax(abs(v(xdac.shaper_feedback) - v(xdac.shaped)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaper_mirror_dg
end
let across = vecmax(abs(v(xdac.shaper_feedback) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaper_mirror_ds
end
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaper_mirror_gs
end
let across = vecmax(abs(v(xdac.shaper_feedback) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaper_mirror_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaper_mirror_sb
end
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xshaper_mirror_gb
end
let across = vecmax(abs(v(i1) - v(xdac.shaped)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_1_dg
end
let across = vecmax(abs(v(i1) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_1_ds
end
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_1_gs
end
let across = vecmax(abs(v(i1) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_1_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_1_sb
end
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_1_gb
end
let across = vecmax(abs(v(i2) - v(xdac.shaped_lag)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2_dg
end
let across = vecmax(abs(v(i2) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2_ds
end
let across = vecmax(abs(v(xdac.shaped_lag) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2_gs
end
let across = vecmax(abs(v(i2) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2_sb
end
let across = vecmax(abs(v(xdac.shaped_lag) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2_gb
end
let across = vecmax(abs(v(xdac.unit_gate) - v(xdac.shaped)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xarray_feed_dg
end
let across = vecmax(abs(v(xdac.unit_gate) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xarray_feed_ds
end
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xarray_feed_gs
end
let across = vecmax(abs(v(xdac.unit_gate) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xarray_feed_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xarray_feed_sb
end
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xarray_feed_gb
end
let across = vecmax(abs(v(xdac.unit_gate) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xarray_reference_dg
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xarray_reference_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xarray_reference_gs
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xarray_reference_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xarray_reference_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xarray_reference_gb
end
let across = vecmax(abs(v(xdac.cascode_bias) - v(xdac.shaped)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_feed_dg
end
let across = vecmax(abs(v(xdac.cascode_bias) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_feed_ds
end
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_feed_gs
end
let across = vecmax(abs(v(xdac.cascode_bias) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_feed_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_feed_sb
end
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_feed_gb
end
let across = vecmax(abs(v(xdac.cascode_bias) - v(xdac.cascode_bias)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_cascode_dg
end
let across = vecmax(abs(v(xdac.cascode_bias) - v(xdac.bias_foot)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_cascode_ds
end
let across = vecmax(abs(v(xdac.cascode_bias) - v(xdac.bias_foot)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_cascode_gs
end
let across = vecmax(abs(v(xdac.cascode_bias) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_cascode_db
end
let across = vecmax(abs(v(xdac.bias_foot) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_cascode_sb
end
let across = vecmax(abs(v(xdac.cascode_bias) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_cascode_gb
end
let across = vecmax(abs(v(xdac.bias_foot) - v(xdac.bias_foot)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xbias_foot_dg
end
let across = vecmax(abs(v(xdac.bias_foot) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xbias_foot_ds
end
let across = vecmax(abs(v(xdac.bias_foot) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xbias_foot_gs
end
let across = vecmax(abs(v(xdac.bias_foot) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xbias_foot_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xbias_foot_sb
end
let across = vecmax(abs(v(xdac.bias_foot) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xbias_foot_gb
end
let across = vecmax(abs(v(xdac.signal_sum) - v(xdac.cascode_bias)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xsignal_cascode_dg
end
let across = vecmax(abs(v(xdac.signal_sum) - v(xdac.signal_low)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xsignal_cascode_ds
end
let across = vecmax(abs(v(xdac.cascode_bias) - v(xdac.signal_low)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xsignal_cascode_gs
end
let across = vecmax(abs(v(xdac.signal_sum) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xsignal_cascode_db
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xsignal_cascode_sb
end
let across = vecmax(abs(v(xdac.cascode_bias) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xsignal_cascode_gb
end
let across = vecmax(abs(v(xdac.dump_sum) - v(xdac.cascode_bias)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdump_cascode_dg
end
let across = vecmax(abs(v(xdac.dump_sum) - v(xdac.dump_low)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdump_cascode_ds
end
let across = vecmax(abs(v(xdac.cascode_bias) - v(xdac.dump_low)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdump_cascode_gs
end
let across = vecmax(abs(v(xdac.dump_sum) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdump_cascode_db
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdump_cascode_sb
end
let across = vecmax(abs(v(xdac.cascode_bias) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdump_cascode_gb
end
let across = vecmax(abs(v(xdac.unit_00) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_00_dg
end
let across = vecmax(abs(v(xdac.unit_00) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_00_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_00_gs
end
let across = vecmax(abs(v(xdac.unit_00) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_00_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_00_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_00_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.logic)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_00_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_00)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_00_ds
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.unit_00)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_00_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_00_db
end
let across = vecmax(abs(v(xdac.unit_00) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_00_sb
end
let across = vecmax(abs(v(xdac.logic) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_00_gb
end
let across = vecmax(abs(v(xdac.unit_01) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_01_dg
end
let across = vecmax(abs(v(xdac.unit_01) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_01_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_01_gs
end
let across = vecmax(abs(v(xdac.unit_01) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_01_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_01_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_01_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_01)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_01)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01_ds
end
let across = vecmax(abs(v(xdac.therm_01) - v(xdac.unit_01)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01_db
end
let across = vecmax(abs(v(xdac.unit_01) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01_sb
end
let across = vecmax(abs(v(xdac.therm_01) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_01_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_01)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01_ds
end
let across = vecmax(abs(v(xdac.therm_01_bar) - v(xdac.unit_01)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01_db
end
let across = vecmax(abs(v(xdac.unit_01) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01_sb
end
let across = vecmax(abs(v(xdac.therm_01_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01_gb
end
let across = vecmax(abs(v(xdac.unit_02) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_02_dg
end
let across = vecmax(abs(v(xdac.unit_02) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_02_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_02_gs
end
let across = vecmax(abs(v(xdac.unit_02) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_02_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_02_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_02_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_02)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_02)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02_ds
end
let across = vecmax(abs(v(xdac.therm_02) - v(xdac.unit_02)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02_db
end
let across = vecmax(abs(v(xdac.unit_02) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02_sb
end
let across = vecmax(abs(v(xdac.therm_02) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_02_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_02)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02_ds
end
let across = vecmax(abs(v(xdac.therm_02_bar) - v(xdac.unit_02)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02_db
end
let across = vecmax(abs(v(xdac.unit_02) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02_sb
end
let across = vecmax(abs(v(xdac.therm_02_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02_gb
end
let across = vecmax(abs(v(xdac.unit_03) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_03_dg
end
let across = vecmax(abs(v(xdac.unit_03) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_03_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_03_gs
end
let across = vecmax(abs(v(xdac.unit_03) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_03_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_03_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_03_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_03)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_03)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03_ds
end
let across = vecmax(abs(v(xdac.therm_03) - v(xdac.unit_03)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03_db
end
let across = vecmax(abs(v(xdac.unit_03) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03_sb
end
let across = vecmax(abs(v(xdac.therm_03) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_03_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_03)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03_ds
end
let across = vecmax(abs(v(xdac.therm_03_bar) - v(xdac.unit_03)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03_db
end
let across = vecmax(abs(v(xdac.unit_03) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03_sb
end
let across = vecmax(abs(v(xdac.therm_03_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03_gb
end
let across = vecmax(abs(v(xdac.unit_04) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_04_dg
end
let across = vecmax(abs(v(xdac.unit_04) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_04_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_04_gs
end
let across = vecmax(abs(v(xdac.unit_04) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_04_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_04_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_04_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_04)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_04)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04_ds
end
let across = vecmax(abs(v(xdac.therm_04) - v(xdac.unit_04)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04_db
end
let across = vecmax(abs(v(xdac.unit_04) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04_sb
end
let across = vecmax(abs(v(xdac.therm_04) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_04_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_04)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04_ds
end
let across = vecmax(abs(v(xdac.therm_04_bar) - v(xdac.unit_04)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04_db
end
let across = vecmax(abs(v(xdac.unit_04) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04_sb
end
let across = vecmax(abs(v(xdac.therm_04_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04_gb
end
let across = vecmax(abs(v(xdac.unit_05) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_05_dg
end
let across = vecmax(abs(v(xdac.unit_05) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_05_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_05_gs
end
let across = vecmax(abs(v(xdac.unit_05) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_05_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_05_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_05_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_05)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_05)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05_ds
end
let across = vecmax(abs(v(xdac.therm_05) - v(xdac.unit_05)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05_db
end
let across = vecmax(abs(v(xdac.unit_05) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05_sb
end
let across = vecmax(abs(v(xdac.therm_05) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_05_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_05)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05_ds
end
let across = vecmax(abs(v(xdac.therm_05_bar) - v(xdac.unit_05)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05_db
end
let across = vecmax(abs(v(xdac.unit_05) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05_sb
end
let across = vecmax(abs(v(xdac.therm_05_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05_gb
end
let across = vecmax(abs(v(xdac.unit_06) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_06_dg
end
let across = vecmax(abs(v(xdac.unit_06) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_06_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_06_gs
end
let across = vecmax(abs(v(xdac.unit_06) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_06_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_06_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_06_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_06)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_06)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06_ds
end
let across = vecmax(abs(v(xdac.therm_06) - v(xdac.unit_06)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06_db
end
let across = vecmax(abs(v(xdac.unit_06) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06_sb
end
let across = vecmax(abs(v(xdac.therm_06) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_06_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_06)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06_ds
end
let across = vecmax(abs(v(xdac.therm_06_bar) - v(xdac.unit_06)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06_db
end
let across = vecmax(abs(v(xdac.unit_06) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06_sb
end
let across = vecmax(abs(v(xdac.therm_06_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06_gb
end
let across = vecmax(abs(v(xdac.unit_07) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_07_dg
end
let across = vecmax(abs(v(xdac.unit_07) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_07_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_07_gs
end
let across = vecmax(abs(v(xdac.unit_07) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_07_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_07_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_07_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_07)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_07)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07_ds
end
let across = vecmax(abs(v(xdac.therm_07) - v(xdac.unit_07)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07_db
end
let across = vecmax(abs(v(xdac.unit_07) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07_sb
end
let across = vecmax(abs(v(xdac.therm_07) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_07_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_07)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07_ds
end
let across = vecmax(abs(v(xdac.therm_07_bar) - v(xdac.unit_07)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07_db
end
let across = vecmax(abs(v(xdac.unit_07) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07_sb
end
let across = vecmax(abs(v(xdac.therm_07_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07_gb
end
let across = vecmax(abs(v(xdac.unit_08) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_08_dg
end
let across = vecmax(abs(v(xdac.unit_08) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_08_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_08_gs
end
let across = vecmax(abs(v(xdac.unit_08) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_08_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_08_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_08_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_08)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_08)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08_ds
end
let across = vecmax(abs(v(xdac.therm_08) - v(xdac.unit_08)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08_db
end
let across = vecmax(abs(v(xdac.unit_08) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08_sb
end
let across = vecmax(abs(v(xdac.therm_08) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_08_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_08)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08_ds
end
let across = vecmax(abs(v(xdac.therm_08_bar) - v(xdac.unit_08)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08_db
end
let across = vecmax(abs(v(xdac.unit_08) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08_sb
end
let across = vecmax(abs(v(xdac.therm_08_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08_gb
end
let across = vecmax(abs(v(xdac.unit_09) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_09_dg
end
let across = vecmax(abs(v(xdac.unit_09) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_09_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_09_gs
end
let across = vecmax(abs(v(xdac.unit_09) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_09_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_09_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_09_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_09)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_09)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09_ds
end
let across = vecmax(abs(v(xdac.therm_09) - v(xdac.unit_09)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09_db
end
let across = vecmax(abs(v(xdac.unit_09) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09_sb
end
let across = vecmax(abs(v(xdac.therm_09) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_09_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_09)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09_ds
end
let across = vecmax(abs(v(xdac.therm_09_bar) - v(xdac.unit_09)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09_db
end
let across = vecmax(abs(v(xdac.unit_09) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09_sb
end
let across = vecmax(abs(v(xdac.therm_09_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09_gb
end
let across = vecmax(abs(v(xdac.unit_10) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_10_dg
end
let across = vecmax(abs(v(xdac.unit_10) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_10_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_10_gs
end
let across = vecmax(abs(v(xdac.unit_10) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_10_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_10_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_10_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_10)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_10)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10_ds
end
let across = vecmax(abs(v(xdac.therm_10) - v(xdac.unit_10)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10_db
end
let across = vecmax(abs(v(xdac.unit_10) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10_sb
end
let across = vecmax(abs(v(xdac.therm_10) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_10_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_10)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10_ds
end
let across = vecmax(abs(v(xdac.therm_10_bar) - v(xdac.unit_10)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10_db
end
let across = vecmax(abs(v(xdac.unit_10) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10_sb
end
let across = vecmax(abs(v(xdac.therm_10_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10_gb
end
let across = vecmax(abs(v(xdac.unit_11) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_11_dg
end
let across = vecmax(abs(v(xdac.unit_11) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_11_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_11_gs
end
let across = vecmax(abs(v(xdac.unit_11) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_11_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_11_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_11_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_11)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_11)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11_ds
end
let across = vecmax(abs(v(xdac.therm_11) - v(xdac.unit_11)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11_db
end
let across = vecmax(abs(v(xdac.unit_11) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11_sb
end
let across = vecmax(abs(v(xdac.therm_11) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_11_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_11)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11_ds
end
let across = vecmax(abs(v(xdac.therm_11_bar) - v(xdac.unit_11)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11_db
end
let across = vecmax(abs(v(xdac.unit_11) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11_sb
end
let across = vecmax(abs(v(xdac.therm_11_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11_gb
end
let across = vecmax(abs(v(xdac.unit_12) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_12_dg
end
let across = vecmax(abs(v(xdac.unit_12) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_12_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_12_gs
end
let across = vecmax(abs(v(xdac.unit_12) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_12_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_12_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_12_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_12)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_12)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12_ds
end
let across = vecmax(abs(v(xdac.therm_12) - v(xdac.unit_12)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12_db
end
let across = vecmax(abs(v(xdac.unit_12) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12_sb
end
let across = vecmax(abs(v(xdac.therm_12) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_12_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_12)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12_ds
end
let across = vecmax(abs(v(xdac.therm_12_bar) - v(xdac.unit_12)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12_db
end
let across = vecmax(abs(v(xdac.unit_12) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12_sb
end
let across = vecmax(abs(v(xdac.therm_12_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12_gb
end
let across = vecmax(abs(v(xdac.unit_13) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_13_dg
end
let across = vecmax(abs(v(xdac.unit_13) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_13_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_13_gs
end
let across = vecmax(abs(v(xdac.unit_13) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_13_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_13_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_13_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_13)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_13)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13_ds
end
let across = vecmax(abs(v(xdac.therm_13) - v(xdac.unit_13)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13_db
end
let across = vecmax(abs(v(xdac.unit_13) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13_sb
end
let across = vecmax(abs(v(xdac.therm_13) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_13_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_13)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13_ds
end
let across = vecmax(abs(v(xdac.therm_13_bar) - v(xdac.unit_13)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13_db
end
let across = vecmax(abs(v(xdac.unit_13) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13_sb
end
let across = vecmax(abs(v(xdac.therm_13_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13_gb
end
let across = vecmax(abs(v(xdac.unit_14) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_14_dg
end
let across = vecmax(abs(v(xdac.unit_14) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_14_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_14_gs
end
let across = vecmax(abs(v(xdac.unit_14) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_14_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_14_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_14_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_14)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_14)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14_ds
end
let across = vecmax(abs(v(xdac.therm_14) - v(xdac.unit_14)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14_db
end
let across = vecmax(abs(v(xdac.unit_14) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14_sb
end
let across = vecmax(abs(v(xdac.therm_14) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_14_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_14)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14_ds
end
let across = vecmax(abs(v(xdac.therm_14_bar) - v(xdac.unit_14)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14_db
end
let across = vecmax(abs(v(xdac.unit_14) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14_sb
end
let across = vecmax(abs(v(xdac.therm_14_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14_gb
end
let across = vecmax(abs(v(xdac.unit_15) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_15_dg
end
let across = vecmax(abs(v(xdac.unit_15) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_15_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_15_gs
end
let across = vecmax(abs(v(xdac.unit_15) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_15_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_15_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_15_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_15)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_15)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15_ds
end
let across = vecmax(abs(v(xdac.therm_15) - v(xdac.unit_15)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15_db
end
let across = vecmax(abs(v(xdac.unit_15) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15_sb
end
let across = vecmax(abs(v(xdac.therm_15) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_15_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_15)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15_ds
end
let across = vecmax(abs(v(xdac.therm_15_bar) - v(xdac.unit_15)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15_db
end
let across = vecmax(abs(v(xdac.unit_15) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15_sb
end
let across = vecmax(abs(v(xdac.therm_15_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15_gb
end
let across = vecmax(abs(v(xdac.unit_16) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_16_dg
end
let across = vecmax(abs(v(xdac.unit_16) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_16_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_16_gs
end
let across = vecmax(abs(v(xdac.unit_16) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_16_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_16_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_16_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_16)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_16_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_16)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_16_ds
end
let across = vecmax(abs(v(xdac.therm_16) - v(xdac.unit_16)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_16_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_16_db
end
let across = vecmax(abs(v(xdac.unit_16) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_16_sb
end
let across = vecmax(abs(v(xdac.therm_16) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_16_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_16_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_16_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_16)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_16_ds
end
let across = vecmax(abs(v(xdac.therm_16_bar) - v(xdac.unit_16)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_16_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_16_db
end
let across = vecmax(abs(v(xdac.unit_16) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_16_sb
end
let across = vecmax(abs(v(xdac.therm_16_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_16_gb
end
let across = vecmax(abs(v(xdac.unit_17) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_17_dg
end
let across = vecmax(abs(v(xdac.unit_17) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_17_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_17_gs
end
let across = vecmax(abs(v(xdac.unit_17) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_17_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_17_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_17_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_17)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_17)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17_ds
end
let across = vecmax(abs(v(xdac.therm_17) - v(xdac.unit_17)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17_db
end
let across = vecmax(abs(v(xdac.unit_17) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17_sb
end
let across = vecmax(abs(v(xdac.therm_17) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_17_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_17)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17_ds
end
let across = vecmax(abs(v(xdac.therm_17_bar) - v(xdac.unit_17)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17_db
end
let across = vecmax(abs(v(xdac.unit_17) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17_sb
end
let across = vecmax(abs(v(xdac.therm_17_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17_gb
end
let across = vecmax(abs(v(xdac.unit_18) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_18_dg
end
let across = vecmax(abs(v(xdac.unit_18) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_18_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_18_gs
end
let across = vecmax(abs(v(xdac.unit_18) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_18_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_18_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_18_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_18)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_18)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18_ds
end
let across = vecmax(abs(v(xdac.therm_18) - v(xdac.unit_18)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18_db
end
let across = vecmax(abs(v(xdac.unit_18) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18_sb
end
let across = vecmax(abs(v(xdac.therm_18) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_18_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_18)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18_ds
end
let across = vecmax(abs(v(xdac.therm_18_bar) - v(xdac.unit_18)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18_db
end
let across = vecmax(abs(v(xdac.unit_18) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18_sb
end
let across = vecmax(abs(v(xdac.therm_18_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18_gb
end
let across = vecmax(abs(v(xdac.unit_19) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_19_dg
end
let across = vecmax(abs(v(xdac.unit_19) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_19_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_19_gs
end
let across = vecmax(abs(v(xdac.unit_19) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_19_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_19_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_19_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_19)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_19)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19_ds
end
let across = vecmax(abs(v(xdac.therm_19) - v(xdac.unit_19)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19_db
end
let across = vecmax(abs(v(xdac.unit_19) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19_sb
end
let across = vecmax(abs(v(xdac.therm_19) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_19_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_19)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19_ds
end
let across = vecmax(abs(v(xdac.therm_19_bar) - v(xdac.unit_19)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19_db
end
let across = vecmax(abs(v(xdac.unit_19) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19_sb
end
let across = vecmax(abs(v(xdac.therm_19_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19_gb
end
let across = vecmax(abs(v(xdac.unit_20) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_20_dg
end
let across = vecmax(abs(v(xdac.unit_20) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_20_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_20_gs
end
let across = vecmax(abs(v(xdac.unit_20) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_20_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_20_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_20_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_20)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_20)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20_ds
end
let across = vecmax(abs(v(xdac.therm_20) - v(xdac.unit_20)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20_db
end
let across = vecmax(abs(v(xdac.unit_20) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20_sb
end
let across = vecmax(abs(v(xdac.therm_20) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_20_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_20)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20_ds
end
let across = vecmax(abs(v(xdac.therm_20_bar) - v(xdac.unit_20)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20_db
end
let across = vecmax(abs(v(xdac.unit_20) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20_sb
end
let across = vecmax(abs(v(xdac.therm_20_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20_gb
end
let across = vecmax(abs(v(xdac.unit_21) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_21_dg
end
let across = vecmax(abs(v(xdac.unit_21) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_21_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_21_gs
end
let across = vecmax(abs(v(xdac.unit_21) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_21_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_21_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_21_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_21)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_21)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21_ds
end
let across = vecmax(abs(v(xdac.therm_21) - v(xdac.unit_21)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21_db
end
let across = vecmax(abs(v(xdac.unit_21) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21_sb
end
let across = vecmax(abs(v(xdac.therm_21) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_21_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_21)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21_ds
end
let across = vecmax(abs(v(xdac.therm_21_bar) - v(xdac.unit_21)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21_db
end
let across = vecmax(abs(v(xdac.unit_21) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21_sb
end
let across = vecmax(abs(v(xdac.therm_21_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21_gb
end
let across = vecmax(abs(v(xdac.unit_22) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_22_dg
end
let across = vecmax(abs(v(xdac.unit_22) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_22_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_22_gs
end
let across = vecmax(abs(v(xdac.unit_22) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_22_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_22_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_22_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_22)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_22)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22_ds
end
let across = vecmax(abs(v(xdac.therm_22) - v(xdac.unit_22)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22_db
end
let across = vecmax(abs(v(xdac.unit_22) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22_sb
end
let across = vecmax(abs(v(xdac.therm_22) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_22_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_22)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22_ds
end
let across = vecmax(abs(v(xdac.therm_22_bar) - v(xdac.unit_22)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22_db
end
let across = vecmax(abs(v(xdac.unit_22) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22_sb
end
let across = vecmax(abs(v(xdac.therm_22_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22_gb
end
let across = vecmax(abs(v(xdac.unit_23) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_23_dg
end
let across = vecmax(abs(v(xdac.unit_23) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_23_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_23_gs
end
let across = vecmax(abs(v(xdac.unit_23) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_23_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_23_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_23_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_23)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_23)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23_ds
end
let across = vecmax(abs(v(xdac.therm_23) - v(xdac.unit_23)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23_db
end
let across = vecmax(abs(v(xdac.unit_23) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23_sb
end
let across = vecmax(abs(v(xdac.therm_23) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_23_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_23)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23_ds
end
let across = vecmax(abs(v(xdac.therm_23_bar) - v(xdac.unit_23)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23_db
end
let across = vecmax(abs(v(xdac.unit_23) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23_sb
end
let across = vecmax(abs(v(xdac.therm_23_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23_gb
end
let across = vecmax(abs(v(xdac.unit_24) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_24_dg
end
let across = vecmax(abs(v(xdac.unit_24) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_24_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_24_gs
end
let across = vecmax(abs(v(xdac.unit_24) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_24_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_24_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_24_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_24)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_24)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24_ds
end
let across = vecmax(abs(v(xdac.therm_24) - v(xdac.unit_24)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24_db
end
let across = vecmax(abs(v(xdac.unit_24) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24_sb
end
let across = vecmax(abs(v(xdac.therm_24) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_24_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_24)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24_ds
end
let across = vecmax(abs(v(xdac.therm_24_bar) - v(xdac.unit_24)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24_db
end
let across = vecmax(abs(v(xdac.unit_24) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24_sb
end
let across = vecmax(abs(v(xdac.therm_24_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24_gb
end
let across = vecmax(abs(v(xdac.unit_25) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_25_dg
end
let across = vecmax(abs(v(xdac.unit_25) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_25_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_25_gs
end
let across = vecmax(abs(v(xdac.unit_25) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_25_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_25_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_25_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_25)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_25)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25_ds
end
let across = vecmax(abs(v(xdac.therm_25) - v(xdac.unit_25)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25_db
end
let across = vecmax(abs(v(xdac.unit_25) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25_sb
end
let across = vecmax(abs(v(xdac.therm_25) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_25_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_25)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25_ds
end
let across = vecmax(abs(v(xdac.therm_25_bar) - v(xdac.unit_25)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25_db
end
let across = vecmax(abs(v(xdac.unit_25) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25_sb
end
let across = vecmax(abs(v(xdac.therm_25_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25_gb
end
let across = vecmax(abs(v(xdac.unit_26) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_26_dg
end
let across = vecmax(abs(v(xdac.unit_26) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_26_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_26_gs
end
let across = vecmax(abs(v(xdac.unit_26) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_26_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_26_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_26_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_26)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_26)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26_ds
end
let across = vecmax(abs(v(xdac.therm_26) - v(xdac.unit_26)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26_db
end
let across = vecmax(abs(v(xdac.unit_26) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26_sb
end
let across = vecmax(abs(v(xdac.therm_26) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_26_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_26)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26_ds
end
let across = vecmax(abs(v(xdac.therm_26_bar) - v(xdac.unit_26)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26_db
end
let across = vecmax(abs(v(xdac.unit_26) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26_sb
end
let across = vecmax(abs(v(xdac.therm_26_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26_gb
end
let across = vecmax(abs(v(xdac.unit_27) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_27_dg
end
let across = vecmax(abs(v(xdac.unit_27) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_27_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_27_gs
end
let across = vecmax(abs(v(xdac.unit_27) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_27_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_27_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_27_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_27)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_27)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27_ds
end
let across = vecmax(abs(v(xdac.therm_27) - v(xdac.unit_27)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27_db
end
let across = vecmax(abs(v(xdac.unit_27) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27_sb
end
let across = vecmax(abs(v(xdac.therm_27) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_27_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_27)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27_ds
end
let across = vecmax(abs(v(xdac.therm_27_bar) - v(xdac.unit_27)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27_db
end
let across = vecmax(abs(v(xdac.unit_27) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27_sb
end
let across = vecmax(abs(v(xdac.therm_27_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27_gb
end
let across = vecmax(abs(v(xdac.unit_28) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_28_dg
end
let across = vecmax(abs(v(xdac.unit_28) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_28_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_28_gs
end
let across = vecmax(abs(v(xdac.unit_28) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_28_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_28_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_28_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_28)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_28)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28_ds
end
let across = vecmax(abs(v(xdac.therm_28) - v(xdac.unit_28)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28_db
end
let across = vecmax(abs(v(xdac.unit_28) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28_sb
end
let across = vecmax(abs(v(xdac.therm_28) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_28_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_28)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28_ds
end
let across = vecmax(abs(v(xdac.therm_28_bar) - v(xdac.unit_28)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28_db
end
let across = vecmax(abs(v(xdac.unit_28) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28_sb
end
let across = vecmax(abs(v(xdac.therm_28_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28_gb
end
let across = vecmax(abs(v(xdac.unit_29) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_29_dg
end
let across = vecmax(abs(v(xdac.unit_29) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_29_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_29_gs
end
let across = vecmax(abs(v(xdac.unit_29) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_29_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_29_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_29_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_29)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_29)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29_ds
end
let across = vecmax(abs(v(xdac.therm_29) - v(xdac.unit_29)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29_db
end
let across = vecmax(abs(v(xdac.unit_29) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29_sb
end
let across = vecmax(abs(v(xdac.therm_29) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_29_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_29)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29_ds
end
let across = vecmax(abs(v(xdac.therm_29_bar) - v(xdac.unit_29)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29_db
end
let across = vecmax(abs(v(xdac.unit_29) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29_sb
end
let across = vecmax(abs(v(xdac.therm_29_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29_gb
end
let across = vecmax(abs(v(xdac.unit_30) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_30_dg
end
let across = vecmax(abs(v(xdac.unit_30) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_30_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_30_gs
end
let across = vecmax(abs(v(xdac.unit_30) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_30_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_30_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_30_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_30)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_30)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30_ds
end
let across = vecmax(abs(v(xdac.therm_30) - v(xdac.unit_30)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30_db
end
let across = vecmax(abs(v(xdac.unit_30) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30_sb
end
let across = vecmax(abs(v(xdac.therm_30) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_30_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_30)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30_ds
end
let across = vecmax(abs(v(xdac.therm_30_bar) - v(xdac.unit_30)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30_db
end
let across = vecmax(abs(v(xdac.unit_30) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30_sb
end
let across = vecmax(abs(v(xdac.therm_30_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30_gb
end
let across = vecmax(abs(v(xdac.unit_31) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_31_dg
end
let across = vecmax(abs(v(xdac.unit_31) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_31_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_31_gs
end
let across = vecmax(abs(v(xdac.unit_31) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_31_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_31_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_31_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.therm_31)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_31)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31_ds
end
let across = vecmax(abs(v(xdac.therm_31) - v(xdac.unit_31)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31_db
end
let across = vecmax(abs(v(xdac.unit_31) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31_sb
end
let across = vecmax(abs(v(xdac.therm_31) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.therm_31_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_31)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31_ds
end
let across = vecmax(abs(v(xdac.therm_31_bar) - v(xdac.unit_31)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31_db
end
let across = vecmax(abs(v(xdac.unit_31) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31_sb
end
let across = vecmax(abs(v(xdac.therm_31_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31_gb
end
let across = vecmax(abs(v(xdac.unit_dump) - v(xdac.unit_gate)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_dump_dg
end
let across = vecmax(abs(v(xdac.unit_dump) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_dump_ds
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_dump_gs
end
let across = vecmax(abs(v(xdac.unit_dump) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_dump_db
end
let across = vecmax(abs(0 - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_dump_sb
end
let across = vecmax(abs(v(xdac.unit_gate) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xunit_dump_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.logic)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_fixed_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_dump)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_fixed_ds
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.unit_dump)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_fixed_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_fixed_db
end
let across = vecmax(abs(v(xdac.unit_dump) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_fixed_sb
end
let across = vecmax(abs(v(xdac.logic) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_fixed_gb
end
let across = vecmax(abs(v(xdac.signal_sum) - v(xdac.signal_sum)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xsignal_diode_dg
end
let across = vecmax(abs(v(xdac.signal_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xsignal_diode_ds
end
let across = vecmax(abs(v(xdac.signal_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xsignal_diode_gs
end
let across = vecmax(abs(v(xdac.signal_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xsignal_diode_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xsignal_diode_sb
end
let across = vecmax(abs(v(xdac.signal_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xsignal_diode_gb
end
let across = vecmax(abs(v(i2s) - v(xdac.signal_sum)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2s_dg
end
let across = vecmax(abs(v(i2s) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2s_ds
end
let across = vecmax(abs(v(xdac.signal_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2s_gs
end
let across = vecmax(abs(v(i2s) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2s_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2s_sb
end
let across = vecmax(abs(v(xdac.signal_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2s_gb
end
let across = vecmax(abs(v(xdac.dump_sum) - v(xdac.dump_sum)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdump_diode_dg
end
let across = vecmax(abs(v(xdac.dump_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdump_diode_ds
end
let across = vecmax(abs(v(xdac.dump_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdump_diode_gs
end
let across = vecmax(abs(v(xdac.dump_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdump_diode_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdump_diode_sb
end
let across = vecmax(abs(v(xdac.dump_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xdump_diode_gb
end
let across = vecmax(abs(v(i2d) - v(xdac.dump_sum)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2d_dg
end
let across = vecmax(abs(v(i2d) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2d_ds
end
let across = vecmax(abs(v(xdac.dump_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2d_gs
end
let across = vecmax(abs(v(i2d) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2d_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2d_sb
end
let across = vecmax(abs(v(xdac.dump_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2d_gb
end
let across = vecmax(abs(v(xdac.bit_0_bar) - v(c0)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0a_xp_dg
end
let across = vecmax(abs(v(xdac.bit_0_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0a_xp_ds
end
let across = vecmax(abs(v(c0) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0a_xp_gs
end
let across = vecmax(abs(v(xdac.bit_0_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0a_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0a_xp_sb
end
let across = vecmax(abs(v(c0) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0a_xp_gb
end
let across = vecmax(abs(v(xdac.bit_0_bar) - v(c0)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0a_xn_dg
end
let across = vecmax(abs(v(xdac.bit_0_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0a_xn_ds
end
let across = vecmax(abs(v(c0) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0a_xn_gs
end
let across = vecmax(abs(v(xdac.bit_0_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0a_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0a_xn_sb
end
let across = vecmax(abs(v(c0) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0a_xn_gb
end
let across = vecmax(abs(v(xdac.bit_0) - v(xdac.bit_0_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0b_xp_dg
end
let across = vecmax(abs(v(xdac.bit_0) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0b_xp_ds
end
let across = vecmax(abs(v(xdac.bit_0_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0b_xp_gs
end
let across = vecmax(abs(v(xdac.bit_0) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0b_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0b_xp_sb
end
let across = vecmax(abs(v(xdac.bit_0_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0b_xp_gb
end
let across = vecmax(abs(v(xdac.bit_0) - v(xdac.bit_0_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0b_xn_dg
end
let across = vecmax(abs(v(xdac.bit_0) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0b_xn_ds
end
let across = vecmax(abs(v(xdac.bit_0_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0b_xn_gs
end
let across = vecmax(abs(v(xdac.bit_0) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0b_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0b_xn_sb
end
let across = vecmax(abs(v(xdac.bit_0_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_0b_xn_gb
end
let across = vecmax(abs(v(xdac.bit_1_bar) - v(c1)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1a_xp_dg
end
let across = vecmax(abs(v(xdac.bit_1_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1a_xp_ds
end
let across = vecmax(abs(v(c1) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1a_xp_gs
end
let across = vecmax(abs(v(xdac.bit_1_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1a_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1a_xp_sb
end
let across = vecmax(abs(v(c1) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1a_xp_gb
end
let across = vecmax(abs(v(xdac.bit_1_bar) - v(c1)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1a_xn_dg
end
let across = vecmax(abs(v(xdac.bit_1_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1a_xn_ds
end
let across = vecmax(abs(v(c1) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1a_xn_gs
end
let across = vecmax(abs(v(xdac.bit_1_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1a_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1a_xn_sb
end
let across = vecmax(abs(v(c1) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1a_xn_gb
end
let across = vecmax(abs(v(xdac.bit_1) - v(xdac.bit_1_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1b_xp_dg
end
let across = vecmax(abs(v(xdac.bit_1) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1b_xp_ds
end
let across = vecmax(abs(v(xdac.bit_1_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1b_xp_gs
end
let across = vecmax(abs(v(xdac.bit_1) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1b_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1b_xp_sb
end
let across = vecmax(abs(v(xdac.bit_1_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1b_xp_gb
end
let across = vecmax(abs(v(xdac.bit_1) - v(xdac.bit_1_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1b_xn_dg
end
let across = vecmax(abs(v(xdac.bit_1) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1b_xn_ds
end
let across = vecmax(abs(v(xdac.bit_1_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1b_xn_gs
end
let across = vecmax(abs(v(xdac.bit_1) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1b_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1b_xn_sb
end
let across = vecmax(abs(v(xdac.bit_1_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_1b_xn_gb
end
let across = vecmax(abs(v(xdac.bit_2_bar) - v(c2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2a_xp_dg
end
let across = vecmax(abs(v(xdac.bit_2_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2a_xp_ds
end
let across = vecmax(abs(v(c2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2a_xp_gs
end
let across = vecmax(abs(v(xdac.bit_2_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2a_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2a_xp_sb
end
let across = vecmax(abs(v(c2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2a_xp_gb
end
let across = vecmax(abs(v(xdac.bit_2_bar) - v(c2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2a_xn_dg
end
let across = vecmax(abs(v(xdac.bit_2_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2a_xn_ds
end
let across = vecmax(abs(v(c2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2a_xn_gs
end
let across = vecmax(abs(v(xdac.bit_2_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2a_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2a_xn_sb
end
let across = vecmax(abs(v(c2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2a_xn_gb
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.bit_2_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2b_xp_dg
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2b_xp_ds
end
let across = vecmax(abs(v(xdac.bit_2_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2b_xp_gs
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2b_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2b_xp_sb
end
let across = vecmax(abs(v(xdac.bit_2_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2b_xp_gb
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.bit_2_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2b_xn_dg
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2b_xn_ds
end
let across = vecmax(abs(v(xdac.bit_2_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2b_xn_gs
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2b_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2b_xn_sb
end
let across = vecmax(abs(v(xdac.bit_2_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_2b_xn_gb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - v(c3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3a_xp_dg
end
let across = vecmax(abs(v(xdac.bit_3_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3a_xp_ds
end
let across = vecmax(abs(v(c3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3a_xp_gs
end
let across = vecmax(abs(v(xdac.bit_3_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3a_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3a_xp_sb
end
let across = vecmax(abs(v(c3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3a_xp_gb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - v(c3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3a_xn_dg
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3a_xn_ds
end
let across = vecmax(abs(v(c3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3a_xn_gs
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3a_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3a_xn_sb
end
let across = vecmax(abs(v(c3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3a_xn_gb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3b_xp_dg
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3b_xp_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3b_xp_gs
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3b_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3b_xp_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3b_xp_gb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3b_xn_dg
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3b_xn_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3b_xn_gs
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3b_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3b_xn_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_3b_xn_gb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(c4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4a_xp_dg
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4a_xp_ds
end
let across = vecmax(abs(v(c4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4a_xp_gs
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4a_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4a_xp_sb
end
let across = vecmax(abs(v(c4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4a_xp_gb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(c4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4a_xn_dg
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4a_xn_ds
end
let across = vecmax(abs(v(c4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4a_xn_gs
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4a_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4a_xn_sb
end
let across = vecmax(abs(v(c4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4a_xn_gb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4b_xp_dg
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4b_xp_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4b_xp_gs
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4b_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4b_xp_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4b_xp_gb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4b_xn_dg
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4b_xn_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4b_xn_gs
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4b_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4b_xn_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbuffer_4b_xn_gb
end
let across = vecmax(abs(v(xdac.xlevel2_01.stack) - v(xdac.bit_1)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xpa_dg
end
let across = vecmax(abs(v(xdac.xlevel2_01.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_1) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xpa_gs
end
let across = vecmax(abs(v(xdac.xlevel2_01.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_1) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xpa_gb
end
let across = vecmax(abs(v(xdac.level2_01_bar) - v(xdac.bit_0)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xpb_dg
end
let across = vecmax(abs(v(xdac.level2_01_bar) - v(xdac.xlevel2_01.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xpb_ds
end
let across = vecmax(abs(v(xdac.bit_0) - v(xdac.xlevel2_01.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xpb_gs
end
let across = vecmax(abs(v(xdac.level2_01_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xpb_db
end
let across = vecmax(abs(v(xdac.xlevel2_01.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xpb_sb
end
let across = vecmax(abs(v(xdac.bit_0) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xpb_gb
end
let across = vecmax(abs(v(xdac.level2_01_bar) - v(xdac.bit_1)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xna_dg
end
let across = vecmax(abs(v(xdac.level2_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xna_ds
end
let across = vecmax(abs(v(xdac.bit_1) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xna_gs
end
let across = vecmax(abs(v(xdac.level2_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xna_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xna_sb
end
let across = vecmax(abs(v(xdac.bit_1) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xna_gb
end
let across = vecmax(abs(v(xdac.level2_01_bar) - v(xdac.bit_0)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xnb_dg
end
let across = vecmax(abs(v(xdac.level2_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xnb_ds
end
let across = vecmax(abs(v(xdac.bit_0) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xnb_gs
end
let across = vecmax(abs(v(xdac.level2_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xnb_sb
end
let across = vecmax(abs(v(xdac.bit_0) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xnb_gb
end
let across = vecmax(abs(v(xdac.level2_01) - v(xdac.level2_01_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level2_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level2_01_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level2_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level2_01_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level2_01) - v(xdac.level2_01_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level2_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level2_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level2_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level2_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_01_xout_xn_gb
end
let across = vecmax(abs(v(xdac.level2_03_bar) - v(xdac.bit_1)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xpa_dg
end
let across = vecmax(abs(v(xdac.level2_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_1) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xpa_gs
end
let across = vecmax(abs(v(xdac.level2_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_1) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xpa_gb
end
let across = vecmax(abs(v(xdac.level2_03_bar) - v(xdac.bit_0)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xpb_dg
end
let across = vecmax(abs(v(xdac.level2_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xpb_ds
end
let across = vecmax(abs(v(xdac.bit_0) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xpb_gs
end
let across = vecmax(abs(v(xdac.level2_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xpb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xpb_sb
end
let across = vecmax(abs(v(xdac.bit_0) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xpb_gb
end
let across = vecmax(abs(v(xdac.level2_03_bar) - v(xdac.bit_1)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xna_dg
end
let across = vecmax(abs(v(xdac.level2_03_bar) - v(xdac.xlevel2_03.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xna_ds
end
let across = vecmax(abs(v(xdac.bit_1) - v(xdac.xlevel2_03.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xna_gs
end
let across = vecmax(abs(v(xdac.level2_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xna_db
end
let across = vecmax(abs(v(xdac.xlevel2_03.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xna_sb
end
let across = vecmax(abs(v(xdac.bit_1) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xna_gb
end
let across = vecmax(abs(v(xdac.xlevel2_03.stack) - v(xdac.bit_0)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xnb_dg
end
let across = vecmax(abs(v(xdac.xlevel2_03.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xnb_ds
end
let across = vecmax(abs(v(xdac.bit_0) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xnb_gs
end
let across = vecmax(abs(v(xdac.xlevel2_03.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xnb_sb
end
let across = vecmax(abs(v(xdac.bit_0) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xnb_gb
end
let across = vecmax(abs(v(xdac.level2_03) - v(xdac.level2_03_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level2_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level2_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level2_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level2_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level2_03) - v(xdac.level2_03_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level2_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level2_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level2_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level2_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel2_03_xout_xn_gb
end
let across = vecmax(abs(v(xdac.xlevel3_01.stack) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xpa_dg
end
let across = vecmax(abs(v(xdac.xlevel3_01.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xpa_gs
end
let across = vecmax(abs(v(xdac.xlevel3_01.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xpa_gb
end
let across = vecmax(abs(v(xdac.level3_01_bar) - v(xdac.level2_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xpb_dg
end
let across = vecmax(abs(v(xdac.level3_01_bar) - v(xdac.xlevel3_01.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xpb_ds
end
let across = vecmax(abs(v(xdac.level2_01) - v(xdac.xlevel3_01.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xpb_gs
end
let across = vecmax(abs(v(xdac.level3_01_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xpb_db
end
let across = vecmax(abs(v(xdac.xlevel3_01.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xpb_sb
end
let across = vecmax(abs(v(xdac.level2_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xpb_gb
end
let across = vecmax(abs(v(xdac.level3_01_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xna_dg
end
let across = vecmax(abs(v(xdac.level3_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xna_ds
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xna_gs
end
let across = vecmax(abs(v(xdac.level3_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xna_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xna_sb
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xna_gb
end
let across = vecmax(abs(v(xdac.level3_01_bar) - v(xdac.level2_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xnb_dg
end
let across = vecmax(abs(v(xdac.level3_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xnb_ds
end
let across = vecmax(abs(v(xdac.level2_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xnb_gs
end
let across = vecmax(abs(v(xdac.level3_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xnb_sb
end
let across = vecmax(abs(v(xdac.level2_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xnb_gb
end
let across = vecmax(abs(v(xdac.level3_01) - v(xdac.level3_01_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level3_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level3_01_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level3_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level3_01_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level3_01) - v(xdac.level3_01_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level3_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level3_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_01_xout_xn_gb
end
let across = vecmax(abs(v(xdac.xlevel3_02.stack) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xpa_dg
end
let across = vecmax(abs(v(xdac.xlevel3_02.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xpa_gs
end
let across = vecmax(abs(v(xdac.xlevel3_02.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xpa_gb
end
let across = vecmax(abs(v(xdac.level3_02_bar) - v(xdac.bit_1)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xpb_dg
end
let across = vecmax(abs(v(xdac.level3_02_bar) - v(xdac.xlevel3_02.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xpb_ds
end
let across = vecmax(abs(v(xdac.bit_1) - v(xdac.xlevel3_02.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xpb_gs
end
let across = vecmax(abs(v(xdac.level3_02_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xpb_db
end
let across = vecmax(abs(v(xdac.xlevel3_02.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xpb_sb
end
let across = vecmax(abs(v(xdac.bit_1) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xpb_gb
end
let across = vecmax(abs(v(xdac.level3_02_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xna_dg
end
let across = vecmax(abs(v(xdac.level3_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xna_ds
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xna_gs
end
let across = vecmax(abs(v(xdac.level3_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xna_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xna_sb
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xna_gb
end
let across = vecmax(abs(v(xdac.level3_02_bar) - v(xdac.bit_1)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xnb_dg
end
let across = vecmax(abs(v(xdac.level3_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xnb_ds
end
let across = vecmax(abs(v(xdac.bit_1) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xnb_gs
end
let across = vecmax(abs(v(xdac.level3_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xnb_sb
end
let across = vecmax(abs(v(xdac.bit_1) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xnb_gb
end
let across = vecmax(abs(v(xdac.level3_02) - v(xdac.level3_02_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level3_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level3_02_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level3_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level3_02_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level3_02) - v(xdac.level3_02_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level3_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level3_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_02_xout_xn_gb
end
let across = vecmax(abs(v(xdac.xlevel3_03.stack) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xpa_dg
end
let across = vecmax(abs(v(xdac.xlevel3_03.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xpa_gs
end
let across = vecmax(abs(v(xdac.xlevel3_03.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xpa_gb
end
let across = vecmax(abs(v(xdac.level3_03_bar) - v(xdac.level2_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xpb_dg
end
let across = vecmax(abs(v(xdac.level3_03_bar) - v(xdac.xlevel3_03.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xpb_ds
end
let across = vecmax(abs(v(xdac.level2_03) - v(xdac.xlevel3_03.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xpb_gs
end
let across = vecmax(abs(v(xdac.level3_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xpb_db
end
let across = vecmax(abs(v(xdac.xlevel3_03.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xpb_sb
end
let across = vecmax(abs(v(xdac.level2_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xpb_gb
end
let across = vecmax(abs(v(xdac.level3_03_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xna_dg
end
let across = vecmax(abs(v(xdac.level3_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xna_ds
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xna_gs
end
let across = vecmax(abs(v(xdac.level3_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xna_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xna_sb
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xna_gb
end
let across = vecmax(abs(v(xdac.level3_03_bar) - v(xdac.level2_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xnb_dg
end
let across = vecmax(abs(v(xdac.level3_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xnb_ds
end
let across = vecmax(abs(v(xdac.level2_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xnb_gs
end
let across = vecmax(abs(v(xdac.level3_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xnb_sb
end
let across = vecmax(abs(v(xdac.level2_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xnb_gb
end
let across = vecmax(abs(v(xdac.level3_03) - v(xdac.level3_03_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level3_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level3_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level3_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level3_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level3_03) - v(xdac.level3_03_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level3_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level3_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_03_xout_xn_gb
end
let across = vecmax(abs(v(xdac.level3_05_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xpa_dg
end
let across = vecmax(abs(v(xdac.level3_05_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xpa_gs
end
let across = vecmax(abs(v(xdac.level3_05_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xpa_gb
end
let across = vecmax(abs(v(xdac.level3_05_bar) - v(xdac.level2_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xpb_dg
end
let across = vecmax(abs(v(xdac.level3_05_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xpb_ds
end
let across = vecmax(abs(v(xdac.level2_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xpb_gs
end
let across = vecmax(abs(v(xdac.level3_05_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xpb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xpb_sb
end
let across = vecmax(abs(v(xdac.level2_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xpb_gb
end
let across = vecmax(abs(v(xdac.level3_05_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xna_dg
end
let across = vecmax(abs(v(xdac.level3_05_bar) - v(xdac.xlevel3_05.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xna_ds
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.xlevel3_05.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xna_gs
end
let across = vecmax(abs(v(xdac.level3_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xna_db
end
let across = vecmax(abs(v(xdac.xlevel3_05.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xna_sb
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xna_gb
end
let across = vecmax(abs(v(xdac.xlevel3_05.stack) - v(xdac.level2_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xnb_dg
end
let across = vecmax(abs(v(xdac.xlevel3_05.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xnb_ds
end
let across = vecmax(abs(v(xdac.level2_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xnb_gs
end
let across = vecmax(abs(v(xdac.xlevel3_05.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xnb_sb
end
let across = vecmax(abs(v(xdac.level2_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xnb_gb
end
let across = vecmax(abs(v(xdac.level3_05) - v(xdac.level3_05_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level3_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level3_05_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level3_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level3_05_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level3_05) - v(xdac.level3_05_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level3_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level3_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_05_xout_xn_gb
end
let across = vecmax(abs(v(xdac.level3_06_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xpa_dg
end
let across = vecmax(abs(v(xdac.level3_06_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xpa_gs
end
let across = vecmax(abs(v(xdac.level3_06_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xpa_gb
end
let across = vecmax(abs(v(xdac.level3_06_bar) - v(xdac.bit_1)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xpb_dg
end
let across = vecmax(abs(v(xdac.level3_06_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xpb_ds
end
let across = vecmax(abs(v(xdac.bit_1) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xpb_gs
end
let across = vecmax(abs(v(xdac.level3_06_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xpb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xpb_sb
end
let across = vecmax(abs(v(xdac.bit_1) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xpb_gb
end
let across = vecmax(abs(v(xdac.level3_06_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xna_dg
end
let across = vecmax(abs(v(xdac.level3_06_bar) - v(xdac.xlevel3_06.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xna_ds
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.xlevel3_06.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xna_gs
end
let across = vecmax(abs(v(xdac.level3_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xna_db
end
let across = vecmax(abs(v(xdac.xlevel3_06.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xna_sb
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xna_gb
end
let across = vecmax(abs(v(xdac.xlevel3_06.stack) - v(xdac.bit_1)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xnb_dg
end
let across = vecmax(abs(v(xdac.xlevel3_06.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xnb_ds
end
let across = vecmax(abs(v(xdac.bit_1) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xnb_gs
end
let across = vecmax(abs(v(xdac.xlevel3_06.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xnb_sb
end
let across = vecmax(abs(v(xdac.bit_1) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xnb_gb
end
let across = vecmax(abs(v(xdac.level3_06) - v(xdac.level3_06_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level3_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level3_06_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level3_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level3_06_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level3_06) - v(xdac.level3_06_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level3_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level3_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_06_xout_xn_gb
end
let across = vecmax(abs(v(xdac.level3_07_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xpa_dg
end
let across = vecmax(abs(v(xdac.level3_07_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xpa_gs
end
let across = vecmax(abs(v(xdac.level3_07_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xpa_gb
end
let across = vecmax(abs(v(xdac.level3_07_bar) - v(xdac.level2_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xpb_dg
end
let across = vecmax(abs(v(xdac.level3_07_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xpb_ds
end
let across = vecmax(abs(v(xdac.level2_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xpb_gs
end
let across = vecmax(abs(v(xdac.level3_07_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xpb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xpb_sb
end
let across = vecmax(abs(v(xdac.level2_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xpb_gb
end
let across = vecmax(abs(v(xdac.level3_07_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xna_dg
end
let across = vecmax(abs(v(xdac.level3_07_bar) - v(xdac.xlevel3_07.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xna_ds
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.xlevel3_07.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xna_gs
end
let across = vecmax(abs(v(xdac.level3_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xna_db
end
let across = vecmax(abs(v(xdac.xlevel3_07.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xna_sb
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xna_gb
end
let across = vecmax(abs(v(xdac.xlevel3_07.stack) - v(xdac.level2_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xnb_dg
end
let across = vecmax(abs(v(xdac.xlevel3_07.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xnb_ds
end
let across = vecmax(abs(v(xdac.level2_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xnb_gs
end
let across = vecmax(abs(v(xdac.xlevel3_07.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xnb_sb
end
let across = vecmax(abs(v(xdac.level2_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xnb_gb
end
let across = vecmax(abs(v(xdac.level3_07) - v(xdac.level3_07_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level3_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level3_07_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level3_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level3_07_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level3_07) - v(xdac.level3_07_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level3_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level3_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel3_07_xout_xn_gb
end
let across = vecmax(abs(v(xdac.xlevel4_01.stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xpa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_01.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xpa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_01.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.level3_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.xlevel4_01.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xpb_ds
end
let across = vecmax(abs(v(xdac.level3_01) - v(xdac.xlevel4_01.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xpb_db
end
let across = vecmax(abs(v(xdac.xlevel4_01.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xpb_sb
end
let across = vecmax(abs(v(xdac.level3_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xna_dg
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xna_gs
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xna_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xna_gb
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.level3_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xnb_dg
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xnb_ds
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xnb_gs
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xnb_sb
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.level4_01_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.level4_01_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xout_xn_gb
end
let across = vecmax(abs(v(xdac.xlevel4_02.stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xpa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_02.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xpa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_02.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.level3_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.xlevel4_02.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xpb_ds
end
let across = vecmax(abs(v(xdac.level3_02) - v(xdac.xlevel4_02.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xpb_db
end
let across = vecmax(abs(v(xdac.xlevel4_02.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xpb_sb
end
let across = vecmax(abs(v(xdac.level3_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xna_dg
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xna_gs
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xna_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xna_gb
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.level3_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xnb_dg
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xnb_ds
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xnb_gs
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xnb_sb
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.level4_02_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.level4_02_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xout_xn_gb
end
let across = vecmax(abs(v(xdac.xlevel4_03.stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xpa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_03.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xpa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_03.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.level3_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.xlevel4_03.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xpb_ds
end
let across = vecmax(abs(v(xdac.level3_03) - v(xdac.xlevel4_03.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xpb_db
end
let across = vecmax(abs(v(xdac.xlevel4_03.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xpb_sb
end
let across = vecmax(abs(v(xdac.level3_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xna_dg
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xna_gs
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xna_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xna_gb
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.level3_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xnb_dg
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xnb_ds
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xnb_gs
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xnb_sb
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.level4_03_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.level4_03_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xout_xn_gb
end
let across = vecmax(abs(v(xdac.xlevel4_04.stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xpa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_04.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xpa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_04.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.xlevel4_04.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xpb_ds
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.xlevel4_04.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xpb_db
end
let across = vecmax(abs(v(xdac.xlevel4_04.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xpb_sb
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xna_dg
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xna_gs
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xna_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xna_gb
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xnb_dg
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xnb_ds
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xnb_gs
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xnb_sb
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.level4_04_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.level4_04_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_04) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_04) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xout_xn_gb
end
let across = vecmax(abs(v(xdac.xlevel4_05.stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xpa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_05.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xpa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_05.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.level3_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.xlevel4_05.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xpb_ds
end
let across = vecmax(abs(v(xdac.level3_05) - v(xdac.xlevel4_05.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xpb_db
end
let across = vecmax(abs(v(xdac.xlevel4_05.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xpb_sb
end
let across = vecmax(abs(v(xdac.level3_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xna_dg
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xna_gs
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xna_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xna_gb
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.level3_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xnb_dg
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xnb_ds
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xnb_gs
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xnb_sb
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.level4_05_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.level4_05_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xout_xn_gb
end
let across = vecmax(abs(v(xdac.xlevel4_06.stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xpa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_06.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xpa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_06.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.level3_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.xlevel4_06.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xpb_ds
end
let across = vecmax(abs(v(xdac.level3_06) - v(xdac.xlevel4_06.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xpb_db
end
let across = vecmax(abs(v(xdac.xlevel4_06.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xpb_sb
end
let across = vecmax(abs(v(xdac.level3_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xna_dg
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xna_gs
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xna_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xna_gb
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.level3_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xnb_dg
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xnb_ds
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xnb_gs
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xnb_sb
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.level4_06_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.level4_06_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xout_xn_gb
end
let across = vecmax(abs(v(xdac.xlevel4_07.stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xpa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_07.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xpa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_07.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.level3_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.xlevel4_07.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xpb_ds
end
let across = vecmax(abs(v(xdac.level3_07) - v(xdac.xlevel4_07.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xpb_db
end
let across = vecmax(abs(v(xdac.xlevel4_07.stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xpb_sb
end
let across = vecmax(abs(v(xdac.level3_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xna_dg
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xna_gs
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xna_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xna_gb
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.level3_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xnb_dg
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xnb_ds
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xnb_gs
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xnb_sb
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.level4_07_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.level4_07_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xout_xn_gb
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xpa_dg
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xpa_gs
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.level3_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xpb_ds
end
let across = vecmax(abs(v(xdac.level3_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xpb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xpb_sb
end
let across = vecmax(abs(v(xdac.level3_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xna_dg
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.xlevel4_09.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_09.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xna_gs
end
let across = vecmax(abs(v(xdac.level4_09_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xna_db
end
let across = vecmax(abs(v(xdac.xlevel4_09.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xna_gb
end
let across = vecmax(abs(v(xdac.xlevel4_09.stack) - v(xdac.level3_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xnb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_09.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xnb_ds
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xnb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_09.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xnb_sb
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.level4_09_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.level4_09_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_09_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_09_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xout_xn_gb
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xpa_dg
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xpa_gs
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.level3_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xpb_ds
end
let across = vecmax(abs(v(xdac.level3_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xpb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xpb_sb
end
let across = vecmax(abs(v(xdac.level3_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xna_dg
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.xlevel4_10.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_10.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xna_gs
end
let across = vecmax(abs(v(xdac.level4_10_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xna_db
end
let across = vecmax(abs(v(xdac.xlevel4_10.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xna_gb
end
let across = vecmax(abs(v(xdac.xlevel4_10.stack) - v(xdac.level3_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xnb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_10.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xnb_ds
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xnb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_10.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xnb_sb
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.level4_10_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.level4_10_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_10_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_10_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xout_xn_gb
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xpa_dg
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xpa_gs
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.level3_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xpb_ds
end
let across = vecmax(abs(v(xdac.level3_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xpb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xpb_sb
end
let across = vecmax(abs(v(xdac.level3_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xna_dg
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.xlevel4_11.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_11.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xna_gs
end
let across = vecmax(abs(v(xdac.level4_11_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xna_db
end
let across = vecmax(abs(v(xdac.xlevel4_11.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xna_gb
end
let across = vecmax(abs(v(xdac.xlevel4_11.stack) - v(xdac.level3_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xnb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_11.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xnb_ds
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xnb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_11.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xnb_sb
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.level4_11_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.level4_11_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_11_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_11_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xout_xn_gb
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xpa_dg
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xpa_gs
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xpb_ds
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xpb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xpb_sb
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xna_dg
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.xlevel4_12.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_12.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xna_gs
end
let across = vecmax(abs(v(xdac.level4_12_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xna_db
end
let across = vecmax(abs(v(xdac.xlevel4_12.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xna_gb
end
let across = vecmax(abs(v(xdac.xlevel4_12.stack) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xnb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_12.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xnb_ds
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xnb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_12.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xnb_sb
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.level4_12_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.level4_12_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_12_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_12_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xout_xn_gb
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xpa_dg
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xpa_gs
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.level3_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xpb_ds
end
let across = vecmax(abs(v(xdac.level3_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xpb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xpb_sb
end
let across = vecmax(abs(v(xdac.level3_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xna_dg
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.xlevel4_13.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_13.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xna_gs
end
let across = vecmax(abs(v(xdac.level4_13_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xna_db
end
let across = vecmax(abs(v(xdac.xlevel4_13.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xna_gb
end
let across = vecmax(abs(v(xdac.xlevel4_13.stack) - v(xdac.level3_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xnb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_13.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xnb_ds
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xnb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_13.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xnb_sb
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.level4_13_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.level4_13_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_13_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_13_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xout_xn_gb
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xpa_dg
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xpa_gs
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.level3_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xpb_ds
end
let across = vecmax(abs(v(xdac.level3_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xpb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xpb_sb
end
let across = vecmax(abs(v(xdac.level3_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xna_dg
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.xlevel4_14.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_14.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xna_gs
end
let across = vecmax(abs(v(xdac.level4_14_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xna_db
end
let across = vecmax(abs(v(xdac.xlevel4_14.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xna_gb
end
let across = vecmax(abs(v(xdac.xlevel4_14.stack) - v(xdac.level3_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xnb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_14.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xnb_ds
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xnb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_14.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xnb_sb
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.level4_14_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.level4_14_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_14_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_14_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xout_xn_gb
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xpa_dg
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xpa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xpa_gs
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xpa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xpa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xpa_gb
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.level3_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xpb_dg
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xpb_ds
end
let across = vecmax(abs(v(xdac.level3_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xpb_gs
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xpb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xpb_sb
end
let across = vecmax(abs(v(xdac.level3_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xpb_gb
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xna_dg
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.xlevel4_15.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xna_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_15.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xna_gs
end
let across = vecmax(abs(v(xdac.level4_15_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xna_db
end
let across = vecmax(abs(v(xdac.xlevel4_15.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xna_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xna_gb
end
let across = vecmax(abs(v(xdac.xlevel4_15.stack) - v(xdac.level3_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xnb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_15.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xnb_ds
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xnb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_15.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xnb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xnb_sb
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xnb_gb
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.level4_15_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xout_xp_dg
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xout_xp_ds
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xout_xp_gs
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xout_xp_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xout_xp_sb
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xout_xp_gb
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.level4_15_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xout_xn_dg
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xout_xn_ds
end
let across = vecmax(abs(v(xdac.level4_15_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xout_xn_gs
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xout_xn_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xout_xn_sb
end
let across = vecmax(abs(v(xdac.level4_15_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xout_xn_gb
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_bar) - v(xdac.level4_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_bar) - v(xdac.xlevel5_01.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.xlevel5_01.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_bar) - v(xdac.level4_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_01) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_01) - v(xdac.xlevel5_01.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_01.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_01.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_01.stack) - v(xdac.level4_01_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_01.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_01.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_01_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_01_bar) - v(xdac.level4_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_01) - v(xdac.xlevel5_01.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xup_dg
end
let across = vecmax(abs(v(xdac.therm_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xup_gs
end
let across = vecmax(abs(v(xdac.therm_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_01.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xup_gb
end
let across = vecmax(abs(v(xdac.therm_01_bar) - v(xdac.therm_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_01_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_01_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_01_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_bar) - v(xdac.level4_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_bar) - v(xdac.xlevel5_02.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.xlevel5_02.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_bar) - v(xdac.level4_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_02) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_02) - v(xdac.xlevel5_02.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_02.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_02.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_02.stack) - v(xdac.level4_02_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_02.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_02.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_02_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_02_bar) - v(xdac.level4_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_02) - v(xdac.xlevel5_02.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xup_dg
end
let across = vecmax(abs(v(xdac.therm_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xup_gs
end
let across = vecmax(abs(v(xdac.therm_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_02.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xup_gb
end
let across = vecmax(abs(v(xdac.therm_02_bar) - v(xdac.therm_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_02_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_02_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_02_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_bar) - v(xdac.level4_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_bar) - v(xdac.xlevel5_03.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.xlevel5_03.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_bar) - v(xdac.level4_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_03) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_03) - v(xdac.xlevel5_03.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_03.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_03.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_03.stack) - v(xdac.level4_03_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_03.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_03.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_03_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_03_bar) - v(xdac.level4_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_03) - v(xdac.xlevel5_03.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xup_dg
end
let across = vecmax(abs(v(xdac.therm_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xup_gs
end
let across = vecmax(abs(v(xdac.therm_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_03.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xup_gb
end
let across = vecmax(abs(v(xdac.therm_03_bar) - v(xdac.therm_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_03_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_bar) - v(xdac.level4_04)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_bar) - v(xdac.xlevel5_04.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.xlevel5_04.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_bar) - v(xdac.level4_04)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_04) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_04) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_04) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_04) - v(xdac.xlevel5_04.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_04.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_04) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_04.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_04.stack) - v(xdac.level4_04_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_04.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_04.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_04_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_04_bar) - v(xdac.level4_04)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_04) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_04) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_04) - v(xdac.xlevel5_04.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xup_dg
end
let across = vecmax(abs(v(xdac.therm_04) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xup_gs
end
let across = vecmax(abs(v(xdac.therm_04) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_04.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xup_gb
end
let across = vecmax(abs(v(xdac.therm_04_bar) - v(xdac.therm_04)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_04_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_04) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_04_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_04) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_04_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_bar) - v(xdac.level4_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_bar) - v(xdac.xlevel5_05.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.xlevel5_05.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_bar) - v(xdac.level4_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_05) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_05) - v(xdac.xlevel5_05.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_05.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_05.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_05.stack) - v(xdac.level4_05_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_05.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_05.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_05_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_05_bar) - v(xdac.level4_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_05) - v(xdac.xlevel5_05.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xup_dg
end
let across = vecmax(abs(v(xdac.therm_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xup_gs
end
let across = vecmax(abs(v(xdac.therm_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_05.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xup_gb
end
let across = vecmax(abs(v(xdac.therm_05_bar) - v(xdac.therm_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_05_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_05_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_05_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_bar) - v(xdac.level4_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_bar) - v(xdac.xlevel5_06.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.xlevel5_06.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_bar) - v(xdac.level4_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_06) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_06) - v(xdac.xlevel5_06.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_06.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_06.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_06.stack) - v(xdac.level4_06_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_06.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_06.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_06_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_06_bar) - v(xdac.level4_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_06) - v(xdac.xlevel5_06.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xup_dg
end
let across = vecmax(abs(v(xdac.therm_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xup_gs
end
let across = vecmax(abs(v(xdac.therm_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_06.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xup_gb
end
let across = vecmax(abs(v(xdac.therm_06_bar) - v(xdac.therm_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_06_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_06_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_06_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_bar) - v(xdac.level4_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_bar) - v(xdac.xlevel5_07.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.xlevel5_07.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_bar) - v(xdac.level4_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_07) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_07) - v(xdac.xlevel5_07.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_07.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_07.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_07.stack) - v(xdac.level4_07_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_07.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_07.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_07_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_07_bar) - v(xdac.level4_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_07) - v(xdac.xlevel5_07.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xup_dg
end
let across = vecmax(abs(v(xdac.therm_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xup_gs
end
let across = vecmax(abs(v(xdac.therm_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_07.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xup_gb
end
let across = vecmax(abs(v(xdac.therm_07_bar) - v(xdac.therm_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_07_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_07_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_07_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_bar) - v(xdac.xlevel5_08.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel5_08.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_08) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_08) - v(xdac.xlevel5_08.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_08.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_08) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_08.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_08.stack) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_08.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_b_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_08.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_b_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_08_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_08_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_08_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_08_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_08_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_08_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_08) - v(xdac.xlevel5_08.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xup_dg
end
let across = vecmax(abs(v(xdac.therm_08) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xup_gs
end
let across = vecmax(abs(v(xdac.therm_08) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_08.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xup_gb
end
let across = vecmax(abs(v(xdac.therm_08_bar) - v(xdac.therm_08)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_08_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_08) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_08_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_08) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_08_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_bar) - v(xdac.level4_09)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_bar) - v(xdac.xlevel5_09.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.xlevel5_09.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_bar) - v(xdac.level4_09)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_09) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_09) - v(xdac.xlevel5_09.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_09.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_09.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_09.stack) - v(xdac.level4_09_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_09.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_09_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_09.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_09_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_09_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_09_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_09_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_09_bar) - v(xdac.level4_09)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_09_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_09_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_09) - v(xdac.xlevel5_09.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xup_dg
end
let across = vecmax(abs(v(xdac.therm_09) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xup_gs
end
let across = vecmax(abs(v(xdac.therm_09) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_09.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xup_gb
end
let across = vecmax(abs(v(xdac.therm_09_bar) - v(xdac.therm_09)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_09_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_09) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_09_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_09) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_09_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_bar) - v(xdac.level4_10)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_bar) - v(xdac.xlevel5_10.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.xlevel5_10.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_bar) - v(xdac.level4_10)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_10) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_10) - v(xdac.xlevel5_10.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_10.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_10.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_10.stack) - v(xdac.level4_10_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_10.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_10_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_10.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_10_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_10_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_10_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_10_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_10_bar) - v(xdac.level4_10)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_10_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_10_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_10) - v(xdac.xlevel5_10.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xup_dg
end
let across = vecmax(abs(v(xdac.therm_10) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xup_gs
end
let across = vecmax(abs(v(xdac.therm_10) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_10.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xup_gb
end
let across = vecmax(abs(v(xdac.therm_10_bar) - v(xdac.therm_10)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_10_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_10) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_10_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_10) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_10_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_bar) - v(xdac.level4_11)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_bar) - v(xdac.xlevel5_11.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.xlevel5_11.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_bar) - v(xdac.level4_11)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_11) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_11) - v(xdac.xlevel5_11.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_11.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_11.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_11.stack) - v(xdac.level4_11_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_11.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_11_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_11.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_11_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_11_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_11_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_11_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_11_bar) - v(xdac.level4_11)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_11_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_11_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_11) - v(xdac.xlevel5_11.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xup_dg
end
let across = vecmax(abs(v(xdac.therm_11) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xup_gs
end
let across = vecmax(abs(v(xdac.therm_11) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_11.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xup_gb
end
let across = vecmax(abs(v(xdac.therm_11_bar) - v(xdac.therm_11)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_11_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_11) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_11_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_11) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_11_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_bar) - v(xdac.level4_12)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_bar) - v(xdac.xlevel5_12.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.xlevel5_12.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_bar) - v(xdac.level4_12)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_12) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_12) - v(xdac.xlevel5_12.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_12.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_12.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_12.stack) - v(xdac.level4_12_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_12.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_12_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_12.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_12_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_12_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_12_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_12_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_12_bar) - v(xdac.level4_12)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_12_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_12_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_12) - v(xdac.xlevel5_12.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xup_dg
end
let across = vecmax(abs(v(xdac.therm_12) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xup_gs
end
let across = vecmax(abs(v(xdac.therm_12) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_12.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xup_gb
end
let across = vecmax(abs(v(xdac.therm_12_bar) - v(xdac.therm_12)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_12_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_12) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_12_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_12) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_12_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_bar) - v(xdac.level4_13)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_bar) - v(xdac.xlevel5_13.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.xlevel5_13.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_bar) - v(xdac.level4_13)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_13) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_13) - v(xdac.xlevel5_13.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_13.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_13.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_13.stack) - v(xdac.level4_13_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_13.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_13_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_13.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_13_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_13_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_13_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_13_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_13_bar) - v(xdac.level4_13)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_13_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_13_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_13) - v(xdac.xlevel5_13.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xup_dg
end
let across = vecmax(abs(v(xdac.therm_13) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xup_gs
end
let across = vecmax(abs(v(xdac.therm_13) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_13.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xup_gb
end
let across = vecmax(abs(v(xdac.therm_13_bar) - v(xdac.therm_13)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_13_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_13) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_13_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_13) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_13_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_bar) - v(xdac.level4_14)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_bar) - v(xdac.xlevel5_14.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.xlevel5_14.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_bar) - v(xdac.level4_14)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_14) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_14) - v(xdac.xlevel5_14.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_14.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_14.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_14.stack) - v(xdac.level4_14_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_14.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_14_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_14.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_14_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_14_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_14_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_14_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_14_bar) - v(xdac.level4_14)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_14_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_14_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_14) - v(xdac.xlevel5_14.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xup_dg
end
let across = vecmax(abs(v(xdac.therm_14) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xup_gs
end
let across = vecmax(abs(v(xdac.therm_14) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_14.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xup_gb
end
let across = vecmax(abs(v(xdac.therm_14_bar) - v(xdac.therm_14)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_14_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_14) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_14_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_14) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_14_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_stack) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_bar) - v(xdac.level4_15)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_bar) - v(xdac.xlevel5_15.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.xlevel5_15.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_bar) - v(xdac.level4_15)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_15) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_15) - v(xdac.xlevel5_15.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - v(xdac.xlevel5_15.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_15.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_15.stack) - v(xdac.level4_15_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_15.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_15_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_15.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_15_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_15_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_15_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_15_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.therm_15_bar) - v(xdac.level4_15)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.therm_15_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.therm_15_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_15) - v(xdac.xlevel5_15.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xup_dg
end
let across = vecmax(abs(v(xdac.therm_15) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xup_gs
end
let across = vecmax(abs(v(xdac.therm_15) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_15.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xup_gb
end
let across = vecmax(abs(v(xdac.therm_15_bar) - v(xdac.therm_15)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_15_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_15) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_15_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_15) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_15_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_bar) - v(xdac.level4_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_bar) - v(xdac.xlevel5_17.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_17.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_stack) - v(xdac.level4_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_17) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_17) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_17) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_17) - v(xdac.level4_01_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_17) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_17) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_17_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_17_bar) - v(xdac.xlevel5_17.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_17.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_17_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_17.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_17.stack) - v(xdac.level4_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_17.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_17.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_17) - v(xdac.xlevel5_17.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xup_dg
end
let across = vecmax(abs(v(xdac.therm_17) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xup_gs
end
let across = vecmax(abs(v(xdac.therm_17) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_17.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xup_gb
end
let across = vecmax(abs(v(xdac.therm_17_bar) - v(xdac.therm_17)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_17_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_17) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_17_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_17) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_17_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_bar) - v(xdac.level4_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_bar) - v(xdac.xlevel5_18.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_18.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_stack) - v(xdac.level4_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_18) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_18) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_18) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_18) - v(xdac.level4_02_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_18) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_18) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_18_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_18_bar) - v(xdac.xlevel5_18.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_18.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_18_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_18.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_18.stack) - v(xdac.level4_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_18.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_18.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_18) - v(xdac.xlevel5_18.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xup_dg
end
let across = vecmax(abs(v(xdac.therm_18) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xup_gs
end
let across = vecmax(abs(v(xdac.therm_18) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_18.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xup_gb
end
let across = vecmax(abs(v(xdac.therm_18_bar) - v(xdac.therm_18)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_18_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_18) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_18_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_18) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_18_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_bar) - v(xdac.level4_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_bar) - v(xdac.xlevel5_19.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_19.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_stack) - v(xdac.level4_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_19) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_19) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_19) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_19) - v(xdac.level4_03_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_19) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_19) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_19_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_19_bar) - v(xdac.xlevel5_19.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_19.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_19_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_19.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_19.stack) - v(xdac.level4_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_19.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_19.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_19) - v(xdac.xlevel5_19.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xup_dg
end
let across = vecmax(abs(v(xdac.therm_19) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xup_gs
end
let across = vecmax(abs(v(xdac.therm_19) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_19.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xup_gb
end
let across = vecmax(abs(v(xdac.therm_19_bar) - v(xdac.therm_19)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_19_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_19) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_19_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_19) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_19_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_bar) - v(xdac.level4_04)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_bar) - v(xdac.xlevel5_20.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_20.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_stack) - v(xdac.level4_04)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_04) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_04) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_20) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_20) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_20) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_20) - v(xdac.level4_04_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_20) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_20) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_20_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_20_bar) - v(xdac.xlevel5_20.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_20.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_20_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_20.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_20.stack) - v(xdac.level4_04)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_20.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_04) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_20.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_04) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_20) - v(xdac.xlevel5_20.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xup_dg
end
let across = vecmax(abs(v(xdac.therm_20) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xup_gs
end
let across = vecmax(abs(v(xdac.therm_20) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_20.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xup_gb
end
let across = vecmax(abs(v(xdac.therm_20_bar) - v(xdac.therm_20)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_20_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_20) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_20_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_20) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_20_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_bar) - v(xdac.level4_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_bar) - v(xdac.xlevel5_21.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_21.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_stack) - v(xdac.level4_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_21) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_21) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_21) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_21) - v(xdac.level4_05_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_21) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_21) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_21_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_21_bar) - v(xdac.xlevel5_21.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_21.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_21_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_21.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_21.stack) - v(xdac.level4_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_21.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_21.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_21) - v(xdac.xlevel5_21.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xup_dg
end
let across = vecmax(abs(v(xdac.therm_21) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xup_gs
end
let across = vecmax(abs(v(xdac.therm_21) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_21.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xup_gb
end
let across = vecmax(abs(v(xdac.therm_21_bar) - v(xdac.therm_21)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_21_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_21) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_21_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_21) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_21_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_bar) - v(xdac.level4_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_bar) - v(xdac.xlevel5_22.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_22.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_stack) - v(xdac.level4_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_22) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_22) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_22) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_22) - v(xdac.level4_06_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_22) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_22) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_22_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_22_bar) - v(xdac.xlevel5_22.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_22.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_22_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_22.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_22.stack) - v(xdac.level4_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_22.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_22.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_22) - v(xdac.xlevel5_22.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xup_dg
end
let across = vecmax(abs(v(xdac.therm_22) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xup_gs
end
let across = vecmax(abs(v(xdac.therm_22) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_22.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xup_gb
end
let across = vecmax(abs(v(xdac.therm_22_bar) - v(xdac.therm_22)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_22_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_22) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_22_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_22) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_22_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_bar) - v(xdac.level4_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_bar) - v(xdac.xlevel5_23.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_23.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_stack) - v(xdac.level4_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_23) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_23) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_23) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_23) - v(xdac.level4_07_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_23) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_23) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_23_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_23_bar) - v(xdac.xlevel5_23.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_23.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_23_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_23.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_23.stack) - v(xdac.level4_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_23.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_23.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_23) - v(xdac.xlevel5_23.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xup_dg
end
let across = vecmax(abs(v(xdac.therm_23) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xup_gs
end
let across = vecmax(abs(v(xdac.therm_23) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_23.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xup_gb
end
let across = vecmax(abs(v(xdac.therm_23_bar) - v(xdac.therm_23)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_23_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_23) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_23_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_23) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_23_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_bar) - v(xdac.xlevel5_24.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_24.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_24) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_24) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_24) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_24) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_24) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_b_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_24) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_b_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_24_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_24_bar) - v(xdac.xlevel5_24.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_24.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_24_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_24.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_24.stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_24.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_24.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_24) - v(xdac.xlevel5_24.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xup_dg
end
let across = vecmax(abs(v(xdac.therm_24) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xup_gs
end
let across = vecmax(abs(v(xdac.therm_24) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_24.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xup_gb
end
let across = vecmax(abs(v(xdac.therm_24_bar) - v(xdac.therm_24)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_24_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_24) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_24_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_24) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_24_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_bar) - v(xdac.level4_09)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_bar) - v(xdac.xlevel5_25.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_25.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_stack) - v(xdac.level4_09)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_25) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_25) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_25) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_25) - v(xdac.level4_09_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_25) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_09_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_25) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_09_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_25_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_25_bar) - v(xdac.xlevel5_25.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_25.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_25_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_25.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_25.stack) - v(xdac.level4_09)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_25.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_25.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_25) - v(xdac.xlevel5_25.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xup_dg
end
let across = vecmax(abs(v(xdac.therm_25) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xup_gs
end
let across = vecmax(abs(v(xdac.therm_25) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_25.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xup_gb
end
let across = vecmax(abs(v(xdac.therm_25_bar) - v(xdac.therm_25)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_25_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_25) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_25_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_25) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_25_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_bar) - v(xdac.level4_10)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_bar) - v(xdac.xlevel5_26.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_26.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_stack) - v(xdac.level4_10)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_26) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_26) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_26) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_26) - v(xdac.level4_10_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_26) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_10_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_26) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_10_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_26_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_26_bar) - v(xdac.xlevel5_26.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_26.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_26_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_26.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_26.stack) - v(xdac.level4_10)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_26.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_26.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_26) - v(xdac.xlevel5_26.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xup_dg
end
let across = vecmax(abs(v(xdac.therm_26) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xup_gs
end
let across = vecmax(abs(v(xdac.therm_26) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_26.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xup_gb
end
let across = vecmax(abs(v(xdac.therm_26_bar) - v(xdac.therm_26)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_26_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_26) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_26_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_26) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_26_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_bar) - v(xdac.level4_11)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_bar) - v(xdac.xlevel5_27.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_27.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_stack) - v(xdac.level4_11)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_27) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_27) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_27) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_27) - v(xdac.level4_11_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_27) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_11_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_27) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_11_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_27_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_27_bar) - v(xdac.xlevel5_27.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_27.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_27_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_27.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_27.stack) - v(xdac.level4_11)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_27.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_27.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_27) - v(xdac.xlevel5_27.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xup_dg
end
let across = vecmax(abs(v(xdac.therm_27) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xup_gs
end
let across = vecmax(abs(v(xdac.therm_27) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_27.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xup_gb
end
let across = vecmax(abs(v(xdac.therm_27_bar) - v(xdac.therm_27)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_27_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_27) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_27_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_27) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_27_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_bar) - v(xdac.level4_12)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_bar) - v(xdac.xlevel5_28.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_28.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_stack) - v(xdac.level4_12)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_28) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_28) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_28) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_28) - v(xdac.level4_12_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_28) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_12_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_28) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_12_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_28_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_28_bar) - v(xdac.xlevel5_28.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_28.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_28_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_28.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_28.stack) - v(xdac.level4_12)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_28.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_28.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_28) - v(xdac.xlevel5_28.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xup_dg
end
let across = vecmax(abs(v(xdac.therm_28) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xup_gs
end
let across = vecmax(abs(v(xdac.therm_28) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_28.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xup_gb
end
let across = vecmax(abs(v(xdac.therm_28_bar) - v(xdac.therm_28)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_28_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_28) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_28_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_28) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_28_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_bar) - v(xdac.level4_13)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_bar) - v(xdac.xlevel5_29.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_29.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_stack) - v(xdac.level4_13)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_29) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_29) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_29) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_29) - v(xdac.level4_13_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_29) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_13_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_29) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_13_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_29_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_29_bar) - v(xdac.xlevel5_29.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_29.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_29_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_29.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_29.stack) - v(xdac.level4_13)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_29.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_29.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_29) - v(xdac.xlevel5_29.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xup_dg
end
let across = vecmax(abs(v(xdac.therm_29) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xup_gs
end
let across = vecmax(abs(v(xdac.therm_29) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_29.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xup_gb
end
let across = vecmax(abs(v(xdac.therm_29_bar) - v(xdac.therm_29)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_29_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_29) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_29_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_29) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_29_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_bar) - v(xdac.level4_14)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_bar) - v(xdac.xlevel5_30.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_30.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_stack) - v(xdac.level4_14)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_30) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_30) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_30) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_30) - v(xdac.level4_14_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_30) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_14_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_30) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_14_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_30_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_30_bar) - v(xdac.xlevel5_30.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_30.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_30_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_30.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_30.stack) - v(xdac.level4_14)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_30.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_30.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_30) - v(xdac.xlevel5_30.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xup_dg
end
let across = vecmax(abs(v(xdac.therm_30) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xup_gs
end
let across = vecmax(abs(v(xdac.therm_30) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_30.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xup_gb
end
let across = vecmax(abs(v(xdac.therm_30_bar) - v(xdac.therm_30)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_30_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_30) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_30_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_30) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_30_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_bar) - v(xdac.level4_15)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_bar) - v(xdac.xlevel5_31.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_31.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_stack) - v(xdac.level4_15)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.therm_31) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_a_dg
end
let across = vecmax(abs(v(xdac.therm_31) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_a_gs
end
let across = vecmax(abs(v(xdac.therm_31) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_a_gb
end
let across = vecmax(abs(v(xdac.therm_31) - v(xdac.level4_15_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_b_dg
end
let across = vecmax(abs(v(xdac.therm_31) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level4_15_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_b_gs
end
let across = vecmax(abs(v(xdac.therm_31) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level4_15_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_b_gb
end
let across = vecmax(abs(v(xdac.therm_31_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.therm_31_bar) - v(xdac.xlevel5_31.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.xlevel5_31.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.therm_31_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel5_31.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel5_31.stack) - v(xdac.level4_15)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel5_31.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel5_31.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.therm_31) - v(xdac.xlevel5_31.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xup_dg
end
let across = vecmax(abs(v(xdac.therm_31) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xup_gs
end
let across = vecmax(abs(v(xdac.therm_31) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_31.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xup_gb
end
let across = vecmax(abs(v(xdac.therm_31_bar) - v(xdac.therm_31)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_31_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_31) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_31_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_31) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_31_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel5_16.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xlate_p_dg
end
let across = vecmax(abs(v(xdac.xlevel5_16.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xlate_p_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xlate_p_gs
end
let across = vecmax(abs(v(xdac.xlevel5_16.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xlate_p_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xlate_p_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xlate_p_gb
end
let across = vecmax(abs(v(xdac.xlevel5_16.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xlate_n_dg
end
let across = vecmax(abs(v(xdac.xlevel5_16.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xlate_n_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xlate_n_gs
end
let across = vecmax(abs(v(xdac.xlevel5_16.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xlate_n_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xlate_n_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xlate_n_gb
end
let across = vecmax(abs(v(xdac.therm_16) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xdown_dg
end
let across = vecmax(abs(v(xdac.therm_16) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xdown_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xdown_gs
end
let across = vecmax(abs(v(xdac.therm_16) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xdown_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xdown_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xdown_gb
end
let across = vecmax(abs(v(xdac.therm_16_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xdown_bar_dg
end
let across = vecmax(abs(v(xdac.therm_16_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xdown_bar_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xdown_bar_gs
end
let across = vecmax(abs(v(xdac.therm_16_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xdown_bar_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xdown_bar_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xdown_bar_gb
end
let across = vecmax(abs(v(xdac.therm_16) - v(xdac.xlevel5_16.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xup_dg
end
let across = vecmax(abs(v(xdac.therm_16) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel5_16.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xup_gs
end
let across = vecmax(abs(v(xdac.therm_16) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel5_16.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xup_gb
end
let across = vecmax(abs(v(xdac.therm_16_bar) - v(xdac.therm_16)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xup_bar_dg
end
let across = vecmax(abs(v(xdac.therm_16_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xup_bar_ds
end
let across = vecmax(abs(v(xdac.therm_16) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xup_bar_gs
end
let across = vecmax(abs(v(xdac.therm_16_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xup_bar_sb
end
let across = vecmax(abs(v(xdac.therm_16) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel5_16_xup_bar_gb
end
.endc
.end
