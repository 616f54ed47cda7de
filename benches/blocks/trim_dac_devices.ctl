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
let across = vecmax(abs(v(i3) - v(xdac.i3_gate)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_3_dg
end
let across = vecmax(abs(v(i3) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_3_ds
end
let across = vecmax(abs(v(xdac.i3_gate) - v(vcc)))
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
let across = vecmax(abs(v(xdac.i3_gate) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_3_gb
end
let across = vecmax(abs(v(xdac.release) - v(xdac.ptat)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_feed_dg
end
let across = vecmax(abs(v(xdac.release) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_feed_ds
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_feed_gs
end
let across = vecmax(abs(v(xdac.release) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_feed_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_feed_sb
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_feed_gb
end
let across = vecmax(abs(v(xdac.ptat) - v(xdac.release)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_pass_dg
end
let across = vecmax(abs(v(xdac.ptat) - v(xdac.i3_gate)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_pass_ds
end
let across = vecmax(abs(v(xdac.release) - v(xdac.i3_gate)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_pass_gs
end
let across = vecmax(abs(v(xdac.ptat) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_pass_db
end
let across = vecmax(abs(v(xdac.i3_gate) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_pass_sb
end
let across = vecmax(abs(v(xdac.release) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_pass_gb
end
let across = vecmax(abs(v(xdac.i3_gate) - v(xdac.release)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_hold_dg
end
let across = vecmax(abs(v(xdac.i3_gate) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_hold_ds
end
let across = vecmax(abs(v(xdac.release) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_hold_gs
end
let across = vecmax(abs(v(xdac.i3_gate) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_hold_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_hold_sb
end
let across = vecmax(abs(v(xdac.release) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xrelease_hold_gb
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
let across = vecmax(abs(v(i2) - v(xdac.shaped)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2_dg
end
let across = vecmax(abs(v(i2) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2_ds
end
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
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
let across = vecmax(abs(v(xdac.shaped) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_2_gb
end
let across = vecmax(abs(v(xdac.unit_gate) - v(xdac.ptat)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xarray_feed_dg
end
let across = vecmax(abs(v(xdac.unit_gate) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xarray_feed_ds
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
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
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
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
let across = vecmax(abs(v(xdac.cascode_bias) - v(xdac.ptat)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_feed_dg
end
let across = vecmax(abs(v(xdac.cascode_bias) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xbias_feed_ds
end
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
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
let across = vecmax(abs(v(xdac.ptat) - v(vcc)))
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_01)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_01)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01a_db
end
let across = vecmax(abs(v(xdac.unit_01) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_01)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_01)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01b_ds
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.unit_01)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01b_db
end
let across = vecmax(abs(v(xdac.unit_01) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01b_sb
end
let across = vecmax(abs(v(xdac.level4_01) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_01b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_01_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_01_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01a_db
end
let across = vecmax(abs(v(xdac.dump_01_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01a_gb
end
let across = vecmax(abs(v(xdac.dump_01_middle) - v(xdac.level4_01_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01b_dg
end
let across = vecmax(abs(v(xdac.dump_01_middle) - v(xdac.unit_01)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01b_ds
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.unit_01)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01b_gs
end
let across = vecmax(abs(v(xdac.dump_01_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01b_db
end
let across = vecmax(abs(v(xdac.unit_01) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01b_sb
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_01b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_02)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_02)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02a_db
end
let across = vecmax(abs(v(xdac.unit_02) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_02)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_02)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02b_ds
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.unit_02)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02b_db
end
let across = vecmax(abs(v(xdac.unit_02) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02b_sb
end
let across = vecmax(abs(v(xdac.level4_02) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_02b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_02_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_02_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02a_db
end
let across = vecmax(abs(v(xdac.dump_02_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02a_gb
end
let across = vecmax(abs(v(xdac.dump_02_middle) - v(xdac.level4_02_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02b_dg
end
let across = vecmax(abs(v(xdac.dump_02_middle) - v(xdac.unit_02)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02b_ds
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.unit_02)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02b_gs
end
let across = vecmax(abs(v(xdac.dump_02_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02b_db
end
let across = vecmax(abs(v(xdac.unit_02) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02b_sb
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_02b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_03)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_03)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03a_db
end
let across = vecmax(abs(v(xdac.unit_03) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_03)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_03)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03b_ds
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.unit_03)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03b_db
end
let across = vecmax(abs(v(xdac.unit_03) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03b_sb
end
let across = vecmax(abs(v(xdac.level4_03) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_03b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_03_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_03_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03a_db
end
let across = vecmax(abs(v(xdac.dump_03_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03a_gb
end
let across = vecmax(abs(v(xdac.dump_03_middle) - v(xdac.level4_03_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03b_dg
end
let across = vecmax(abs(v(xdac.dump_03_middle) - v(xdac.unit_03)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03b_ds
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.unit_03)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03b_gs
end
let across = vecmax(abs(v(xdac.dump_03_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03b_db
end
let across = vecmax(abs(v(xdac.unit_03) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03b_sb
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_03b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_04)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_04)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04a_db
end
let across = vecmax(abs(v(xdac.unit_04) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_04)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_04)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04b_ds
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.unit_04)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04b_db
end
let across = vecmax(abs(v(xdac.unit_04) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04b_sb
end
let across = vecmax(abs(v(xdac.level4_04) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_04b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_04_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_04_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04a_db
end
let across = vecmax(abs(v(xdac.dump_04_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04a_gb
end
let across = vecmax(abs(v(xdac.dump_04_middle) - v(xdac.level4_04_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04b_dg
end
let across = vecmax(abs(v(xdac.dump_04_middle) - v(xdac.unit_04)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04b_ds
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.unit_04)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04b_gs
end
let across = vecmax(abs(v(xdac.dump_04_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04b_db
end
let across = vecmax(abs(v(xdac.unit_04) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04b_sb
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_04b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_05)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_05)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05a_db
end
let across = vecmax(abs(v(xdac.unit_05) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_05)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_05)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05b_ds
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.unit_05)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05b_db
end
let across = vecmax(abs(v(xdac.unit_05) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05b_sb
end
let across = vecmax(abs(v(xdac.level4_05) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_05b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_05_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_05_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05a_db
end
let across = vecmax(abs(v(xdac.dump_05_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05a_gb
end
let across = vecmax(abs(v(xdac.dump_05_middle) - v(xdac.level4_05_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05b_dg
end
let across = vecmax(abs(v(xdac.dump_05_middle) - v(xdac.unit_05)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05b_ds
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.unit_05)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05b_gs
end
let across = vecmax(abs(v(xdac.dump_05_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05b_db
end
let across = vecmax(abs(v(xdac.unit_05) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05b_sb
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_05b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_06)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_06)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06a_db
end
let across = vecmax(abs(v(xdac.unit_06) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_06)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_06)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06b_ds
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.unit_06)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06b_db
end
let across = vecmax(abs(v(xdac.unit_06) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06b_sb
end
let across = vecmax(abs(v(xdac.level4_06) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_06b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_06_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_06_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06a_db
end
let across = vecmax(abs(v(xdac.dump_06_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06a_gb
end
let across = vecmax(abs(v(xdac.dump_06_middle) - v(xdac.level4_06_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06b_dg
end
let across = vecmax(abs(v(xdac.dump_06_middle) - v(xdac.unit_06)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06b_ds
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.unit_06)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06b_gs
end
let across = vecmax(abs(v(xdac.dump_06_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06b_db
end
let across = vecmax(abs(v(xdac.unit_06) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06b_sb
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_06b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_07)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_07)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07a_db
end
let across = vecmax(abs(v(xdac.unit_07) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_07)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_07)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07b_ds
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.unit_07)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07b_db
end
let across = vecmax(abs(v(xdac.unit_07) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07b_sb
end
let across = vecmax(abs(v(xdac.level4_07) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_07b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_07_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_07_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07a_db
end
let across = vecmax(abs(v(xdac.dump_07_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07a_gb
end
let across = vecmax(abs(v(xdac.dump_07_middle) - v(xdac.level4_07_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07b_dg
end
let across = vecmax(abs(v(xdac.dump_07_middle) - v(xdac.unit_07)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07b_ds
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.unit_07)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07b_gs
end
let across = vecmax(abs(v(xdac.dump_07_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07b_db
end
let across = vecmax(abs(v(xdac.unit_07) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07b_sb
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_07b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_08)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_08)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08a_db
end
let across = vecmax(abs(v(xdac.unit_08) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_08)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_08)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08b_ds
end
let across = vecmax(abs(v(xdac.level4_08) - v(xdac.unit_08)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08b_db
end
let across = vecmax(abs(v(xdac.unit_08) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08b_sb
end
let across = vecmax(abs(v(xdac.level4_08) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_08b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_08_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_08_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08a_db
end
let across = vecmax(abs(v(xdac.dump_08_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08a_gb
end
let across = vecmax(abs(v(xdac.dump_08_middle) - v(xdac.level4_08_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08b_dg
end
let across = vecmax(abs(v(xdac.dump_08_middle) - v(xdac.unit_08)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08b_ds
end
let across = vecmax(abs(v(xdac.level4_08_bar) - v(xdac.unit_08)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08b_gs
end
let across = vecmax(abs(v(xdac.dump_08_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08b_db
end
let across = vecmax(abs(v(xdac.unit_08) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08b_sb
end
let across = vecmax(abs(v(xdac.level4_08_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_08b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_09)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_09)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09a_db
end
let across = vecmax(abs(v(xdac.unit_09) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_09)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_09)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09b_ds
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.unit_09)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09b_db
end
let across = vecmax(abs(v(xdac.unit_09) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09b_sb
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_09b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_09_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_09_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09a_db
end
let across = vecmax(abs(v(xdac.dump_09_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09a_gb
end
let across = vecmax(abs(v(xdac.dump_09_middle) - v(xdac.level4_09_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09b_dg
end
let across = vecmax(abs(v(xdac.dump_09_middle) - v(xdac.unit_09)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09b_ds
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.unit_09)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09b_gs
end
let across = vecmax(abs(v(xdac.dump_09_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09b_db
end
let across = vecmax(abs(v(xdac.unit_09) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09b_sb
end
let across = vecmax(abs(v(xdac.level4_09_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_09b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_10)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_10)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10a_db
end
let across = vecmax(abs(v(xdac.unit_10) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_10)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_10)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10b_ds
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.unit_10)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10b_db
end
let across = vecmax(abs(v(xdac.unit_10) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10b_sb
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_10b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_10_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_10_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10a_db
end
let across = vecmax(abs(v(xdac.dump_10_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10a_gb
end
let across = vecmax(abs(v(xdac.dump_10_middle) - v(xdac.level4_10_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10b_dg
end
let across = vecmax(abs(v(xdac.dump_10_middle) - v(xdac.unit_10)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10b_ds
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.unit_10)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10b_gs
end
let across = vecmax(abs(v(xdac.dump_10_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10b_db
end
let across = vecmax(abs(v(xdac.unit_10) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10b_sb
end
let across = vecmax(abs(v(xdac.level4_10_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_10b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_11)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_11)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11a_db
end
let across = vecmax(abs(v(xdac.unit_11) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_11)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_11)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11b_ds
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.unit_11)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11b_db
end
let across = vecmax(abs(v(xdac.unit_11) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11b_sb
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_11b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_11_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_11_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11a_db
end
let across = vecmax(abs(v(xdac.dump_11_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11a_gb
end
let across = vecmax(abs(v(xdac.dump_11_middle) - v(xdac.level4_11_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11b_dg
end
let across = vecmax(abs(v(xdac.dump_11_middle) - v(xdac.unit_11)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11b_ds
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.unit_11)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11b_gs
end
let across = vecmax(abs(v(xdac.dump_11_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11b_db
end
let across = vecmax(abs(v(xdac.unit_11) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11b_sb
end
let across = vecmax(abs(v(xdac.level4_11_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_11b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_12)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_12)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12a_db
end
let across = vecmax(abs(v(xdac.unit_12) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_12)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_12)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12b_ds
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.unit_12)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12b_db
end
let across = vecmax(abs(v(xdac.unit_12) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12b_sb
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_12b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_12_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_12_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12a_db
end
let across = vecmax(abs(v(xdac.dump_12_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12a_gb
end
let across = vecmax(abs(v(xdac.dump_12_middle) - v(xdac.level4_12_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12b_dg
end
let across = vecmax(abs(v(xdac.dump_12_middle) - v(xdac.unit_12)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12b_ds
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.unit_12)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12b_gs
end
let across = vecmax(abs(v(xdac.dump_12_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12b_db
end
let across = vecmax(abs(v(xdac.unit_12) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12b_sb
end
let across = vecmax(abs(v(xdac.level4_12_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_12b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_13)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_13)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13a_db
end
let across = vecmax(abs(v(xdac.unit_13) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_13)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_13)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13b_ds
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.unit_13)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13b_db
end
let across = vecmax(abs(v(xdac.unit_13) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13b_sb
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_13b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_13_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_13_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13a_db
end
let across = vecmax(abs(v(xdac.dump_13_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13a_gb
end
let across = vecmax(abs(v(xdac.dump_13_middle) - v(xdac.level4_13_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13b_dg
end
let across = vecmax(abs(v(xdac.dump_13_middle) - v(xdac.unit_13)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13b_ds
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.unit_13)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13b_gs
end
let across = vecmax(abs(v(xdac.dump_13_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13b_db
end
let across = vecmax(abs(v(xdac.unit_13) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13b_sb
end
let across = vecmax(abs(v(xdac.level4_13_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_13b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_14)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_14)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14a_db
end
let across = vecmax(abs(v(xdac.unit_14) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_14)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_14)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14b_ds
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.unit_14)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14b_db
end
let across = vecmax(abs(v(xdac.unit_14) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14b_sb
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_14b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_14_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_14_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14a_db
end
let across = vecmax(abs(v(xdac.dump_14_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14a_gb
end
let across = vecmax(abs(v(xdac.dump_14_middle) - v(xdac.level4_14_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14b_dg
end
let across = vecmax(abs(v(xdac.dump_14_middle) - v(xdac.unit_14)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14b_ds
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.unit_14)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14b_gs
end
let across = vecmax(abs(v(xdac.dump_14_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14b_db
end
let across = vecmax(abs(v(xdac.unit_14) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14b_sb
end
let across = vecmax(abs(v(xdac.level4_14_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_14b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_15)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_15)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15a_db
end
let across = vecmax(abs(v(xdac.unit_15) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15a_gb
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.level4_15)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15b_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_15)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15b_ds
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.unit_15)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15b_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15b_db
end
let across = vecmax(abs(v(xdac.unit_15) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15b_sb
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_15b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.dump_15_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.dump_15_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15a_db
end
let across = vecmax(abs(v(xdac.dump_15_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15a_gb
end
let across = vecmax(abs(v(xdac.dump_15_middle) - v(xdac.level4_15_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15b_dg
end
let across = vecmax(abs(v(xdac.dump_15_middle) - v(xdac.unit_15)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15b_ds
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.unit_15)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15b_gs
end
let across = vecmax(abs(v(xdac.dump_15_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15b_db
end
let across = vecmax(abs(v(xdac.unit_15) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15b_sb
end
let across = vecmax(abs(v(xdac.level4_15_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_15b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_16_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.unit_16)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_16_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.unit_16)))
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
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_16_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_16_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_16)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_16_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_16)))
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
let across = vecmax(abs(v(xdac.top_bar) - 0))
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_17_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_17_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17a_db
end
let across = vecmax(abs(v(xdac.signal_17_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17a_gb
end
let across = vecmax(abs(v(xdac.signal_17_middle) - v(xdac.level4_01)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17b_dg
end
let across = vecmax(abs(v(xdac.signal_17_middle) - v(xdac.unit_17)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17b_ds
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.unit_17)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17b_gs
end
let across = vecmax(abs(v(xdac.signal_17_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17b_db
end
let across = vecmax(abs(v(xdac.unit_17) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17b_sb
end
let across = vecmax(abs(v(xdac.level4_01) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_17b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_17)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_17)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17a_db
end
let across = vecmax(abs(v(xdac.unit_17) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_01_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_17)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17b_ds
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.unit_17)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17b_db
end
let across = vecmax(abs(v(xdac.unit_17) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17b_sb
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_17b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_18_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_18_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18a_db
end
let across = vecmax(abs(v(xdac.signal_18_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18a_gb
end
let across = vecmax(abs(v(xdac.signal_18_middle) - v(xdac.level4_02)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18b_dg
end
let across = vecmax(abs(v(xdac.signal_18_middle) - v(xdac.unit_18)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18b_ds
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.unit_18)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18b_gs
end
let across = vecmax(abs(v(xdac.signal_18_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18b_db
end
let across = vecmax(abs(v(xdac.unit_18) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18b_sb
end
let across = vecmax(abs(v(xdac.level4_02) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_18b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_18)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_18)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18a_db
end
let across = vecmax(abs(v(xdac.unit_18) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_02_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_18)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18b_ds
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.unit_18)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18b_db
end
let across = vecmax(abs(v(xdac.unit_18) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18b_sb
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_18b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_19_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_19_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19a_db
end
let across = vecmax(abs(v(xdac.signal_19_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19a_gb
end
let across = vecmax(abs(v(xdac.signal_19_middle) - v(xdac.level4_03)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19b_dg
end
let across = vecmax(abs(v(xdac.signal_19_middle) - v(xdac.unit_19)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19b_ds
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.unit_19)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19b_gs
end
let across = vecmax(abs(v(xdac.signal_19_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19b_db
end
let across = vecmax(abs(v(xdac.unit_19) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19b_sb
end
let across = vecmax(abs(v(xdac.level4_03) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_19b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_19)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_19)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19a_db
end
let across = vecmax(abs(v(xdac.unit_19) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_03_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_19)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19b_ds
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.unit_19)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19b_db
end
let across = vecmax(abs(v(xdac.unit_19) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19b_sb
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_19b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_20_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_20_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20a_db
end
let across = vecmax(abs(v(xdac.signal_20_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20a_gb
end
let across = vecmax(abs(v(xdac.signal_20_middle) - v(xdac.level4_04)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20b_dg
end
let across = vecmax(abs(v(xdac.signal_20_middle) - v(xdac.unit_20)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20b_ds
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.unit_20)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20b_gs
end
let across = vecmax(abs(v(xdac.signal_20_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20b_db
end
let across = vecmax(abs(v(xdac.unit_20) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20b_sb
end
let across = vecmax(abs(v(xdac.level4_04) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_20b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_20)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_20)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20a_db
end
let across = vecmax(abs(v(xdac.unit_20) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_04_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_20)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20b_ds
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.unit_20)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20b_db
end
let across = vecmax(abs(v(xdac.unit_20) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20b_sb
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_20b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_21_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_21_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21a_db
end
let across = vecmax(abs(v(xdac.signal_21_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21a_gb
end
let across = vecmax(abs(v(xdac.signal_21_middle) - v(xdac.level4_05)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21b_dg
end
let across = vecmax(abs(v(xdac.signal_21_middle) - v(xdac.unit_21)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21b_ds
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.unit_21)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21b_gs
end
let across = vecmax(abs(v(xdac.signal_21_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21b_db
end
let across = vecmax(abs(v(xdac.unit_21) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21b_sb
end
let across = vecmax(abs(v(xdac.level4_05) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_21b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_21)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_21)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21a_db
end
let across = vecmax(abs(v(xdac.unit_21) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_05_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_21)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21b_ds
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.unit_21)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21b_db
end
let across = vecmax(abs(v(xdac.unit_21) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21b_sb
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_21b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_22_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_22_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22a_db
end
let across = vecmax(abs(v(xdac.signal_22_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22a_gb
end
let across = vecmax(abs(v(xdac.signal_22_middle) - v(xdac.level4_06)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22b_dg
end
let across = vecmax(abs(v(xdac.signal_22_middle) - v(xdac.unit_22)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22b_ds
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.unit_22)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22b_gs
end
let across = vecmax(abs(v(xdac.signal_22_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22b_db
end
let across = vecmax(abs(v(xdac.unit_22) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22b_sb
end
let across = vecmax(abs(v(xdac.level4_06) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_22b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_22)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_22)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22a_db
end
let across = vecmax(abs(v(xdac.unit_22) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_06_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_22)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22b_ds
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.unit_22)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22b_db
end
let across = vecmax(abs(v(xdac.unit_22) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22b_sb
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_22b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_23_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_23_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23a_db
end
let across = vecmax(abs(v(xdac.signal_23_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23a_gb
end
let across = vecmax(abs(v(xdac.signal_23_middle) - v(xdac.level4_07)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23b_dg
end
let across = vecmax(abs(v(xdac.signal_23_middle) - v(xdac.unit_23)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23b_ds
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.unit_23)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23b_gs
end
let across = vecmax(abs(v(xdac.signal_23_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23b_db
end
let across = vecmax(abs(v(xdac.unit_23) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23b_sb
end
let across = vecmax(abs(v(xdac.level4_07) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_23b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_23)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_23)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23a_db
end
let across = vecmax(abs(v(xdac.unit_23) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_07_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_23)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23b_ds
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.unit_23)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23b_db
end
let across = vecmax(abs(v(xdac.unit_23) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23b_sb
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_23b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_24_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_24_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24a_db
end
let across = vecmax(abs(v(xdac.signal_24_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24a_gb
end
let across = vecmax(abs(v(xdac.signal_24_middle) - v(xdac.level4_08)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24b_dg
end
let across = vecmax(abs(v(xdac.signal_24_middle) - v(xdac.unit_24)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24b_ds
end
let across = vecmax(abs(v(xdac.level4_08) - v(xdac.unit_24)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24b_gs
end
let across = vecmax(abs(v(xdac.signal_24_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24b_db
end
let across = vecmax(abs(v(xdac.unit_24) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24b_sb
end
let across = vecmax(abs(v(xdac.level4_08) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_24b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_24)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_24)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24a_db
end
let across = vecmax(abs(v(xdac.unit_24) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_08_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_24)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24b_ds
end
let across = vecmax(abs(v(xdac.level4_08_bar) - v(xdac.unit_24)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24b_db
end
let across = vecmax(abs(v(xdac.unit_24) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24b_sb
end
let across = vecmax(abs(v(xdac.level4_08_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_24b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_25_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_25_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25a_db
end
let across = vecmax(abs(v(xdac.signal_25_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25a_gb
end
let across = vecmax(abs(v(xdac.signal_25_middle) - v(xdac.level4_09)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25b_dg
end
let across = vecmax(abs(v(xdac.signal_25_middle) - v(xdac.unit_25)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25b_ds
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.unit_25)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25b_gs
end
let across = vecmax(abs(v(xdac.signal_25_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25b_db
end
let across = vecmax(abs(v(xdac.unit_25) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25b_sb
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_25b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_25)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_25)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25a_db
end
let across = vecmax(abs(v(xdac.unit_25) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_09_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_25)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25b_ds
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.unit_25)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25b_db
end
let across = vecmax(abs(v(xdac.unit_25) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25b_sb
end
let across = vecmax(abs(v(xdac.level4_09_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_25b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_26_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_26_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26a_db
end
let across = vecmax(abs(v(xdac.signal_26_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26a_gb
end
let across = vecmax(abs(v(xdac.signal_26_middle) - v(xdac.level4_10)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26b_dg
end
let across = vecmax(abs(v(xdac.signal_26_middle) - v(xdac.unit_26)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26b_ds
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.unit_26)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26b_gs
end
let across = vecmax(abs(v(xdac.signal_26_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26b_db
end
let across = vecmax(abs(v(xdac.unit_26) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26b_sb
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_26b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_26)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_26)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26a_db
end
let across = vecmax(abs(v(xdac.unit_26) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_10_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_26)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26b_ds
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.unit_26)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26b_db
end
let across = vecmax(abs(v(xdac.unit_26) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26b_sb
end
let across = vecmax(abs(v(xdac.level4_10_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_26b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_27_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_27_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27a_db
end
let across = vecmax(abs(v(xdac.signal_27_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27a_gb
end
let across = vecmax(abs(v(xdac.signal_27_middle) - v(xdac.level4_11)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27b_dg
end
let across = vecmax(abs(v(xdac.signal_27_middle) - v(xdac.unit_27)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27b_ds
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.unit_27)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27b_gs
end
let across = vecmax(abs(v(xdac.signal_27_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27b_db
end
let across = vecmax(abs(v(xdac.unit_27) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27b_sb
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_27b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_27)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_27)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27a_db
end
let across = vecmax(abs(v(xdac.unit_27) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_11_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_27)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27b_ds
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.unit_27)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27b_db
end
let across = vecmax(abs(v(xdac.unit_27) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27b_sb
end
let across = vecmax(abs(v(xdac.level4_11_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_27b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_28_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_28_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28a_db
end
let across = vecmax(abs(v(xdac.signal_28_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28a_gb
end
let across = vecmax(abs(v(xdac.signal_28_middle) - v(xdac.level4_12)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28b_dg
end
let across = vecmax(abs(v(xdac.signal_28_middle) - v(xdac.unit_28)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28b_ds
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.unit_28)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28b_gs
end
let across = vecmax(abs(v(xdac.signal_28_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28b_db
end
let across = vecmax(abs(v(xdac.unit_28) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28b_sb
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_28b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_28)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_28)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28a_db
end
let across = vecmax(abs(v(xdac.unit_28) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_12_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_28)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28b_ds
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.unit_28)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28b_db
end
let across = vecmax(abs(v(xdac.unit_28) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28b_sb
end
let across = vecmax(abs(v(xdac.level4_12_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_28b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_29_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_29_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29a_db
end
let across = vecmax(abs(v(xdac.signal_29_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29a_gb
end
let across = vecmax(abs(v(xdac.signal_29_middle) - v(xdac.level4_13)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29b_dg
end
let across = vecmax(abs(v(xdac.signal_29_middle) - v(xdac.unit_29)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29b_ds
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.unit_29)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29b_gs
end
let across = vecmax(abs(v(xdac.signal_29_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29b_db
end
let across = vecmax(abs(v(xdac.unit_29) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29b_sb
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_29b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_29)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_29)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29a_db
end
let across = vecmax(abs(v(xdac.unit_29) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_13_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_29)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29b_ds
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.unit_29)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29b_db
end
let across = vecmax(abs(v(xdac.unit_29) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29b_sb
end
let across = vecmax(abs(v(xdac.level4_13_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_29b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_30_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_30_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30a_db
end
let across = vecmax(abs(v(xdac.signal_30_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30a_gb
end
let across = vecmax(abs(v(xdac.signal_30_middle) - v(xdac.level4_14)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30b_dg
end
let across = vecmax(abs(v(xdac.signal_30_middle) - v(xdac.unit_30)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30b_ds
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.unit_30)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30b_gs
end
let across = vecmax(abs(v(xdac.signal_30_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30b_db
end
let across = vecmax(abs(v(xdac.unit_30) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30b_sb
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_30b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_30)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_30)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30a_db
end
let across = vecmax(abs(v(xdac.unit_30) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_14_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_30)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30b_ds
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.unit_30)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30b_db
end
let across = vecmax(abs(v(xdac.unit_30) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30b_sb
end
let across = vecmax(abs(v(xdac.level4_14_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_30b_gb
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
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.top)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31a_dg
end
let across = vecmax(abs(v(xdac.signal_low) - v(xdac.signal_31_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31a_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.signal_31_middle)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31a_gs
end
let across = vecmax(abs(v(xdac.signal_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31a_db
end
let across = vecmax(abs(v(xdac.signal_31_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31a_sb
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31a_gb
end
let across = vecmax(abs(v(xdac.signal_31_middle) - v(xdac.level4_15)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31b_dg
end
let across = vecmax(abs(v(xdac.signal_31_middle) - v(xdac.unit_31)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31b_ds
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.unit_31)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31b_gs
end
let across = vecmax(abs(v(xdac.signal_31_middle) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31b_db
end
let across = vecmax(abs(v(xdac.unit_31) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31b_sb
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xsignal_31b_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.top_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31a_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_31)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31a_ds
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.unit_31)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31a_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31a_db
end
let across = vecmax(abs(v(xdac.unit_31) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31a_sb
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31a_gb
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.level4_15_bar)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31b_dg
end
let across = vecmax(abs(v(xdac.dump_low) - v(xdac.unit_31)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31b_ds
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.unit_31)))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31b_gs
end
let across = vecmax(abs(v(xdac.dump_low) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31b_db
end
let across = vecmax(abs(v(xdac.unit_31) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31b_sb
end
let across = vecmax(abs(v(xdac.level4_15_bar) - 0))
if across gt $lv_max
  set lv_max = "$&across"
  set lv_device = xdac_xdump_31b_gb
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
let across = vecmax(abs(v(is) - v(xdac.signal_sum)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_signal_dg
end
let across = vecmax(abs(v(is) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_signal_ds
end
let across = vecmax(abs(v(xdac.signal_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_signal_gs
end
let across = vecmax(abs(v(is) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_signal_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_signal_sb
end
let across = vecmax(abs(v(xdac.signal_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_signal_gb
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
let across = vecmax(abs(v(id) - v(xdac.dump_sum)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_dump_dg
end
let across = vecmax(abs(v(id) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_dump_ds
end
let across = vecmax(abs(v(xdac.dump_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_dump_gs
end
let across = vecmax(abs(v(id) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_dump_db
end
let across = vecmax(abs(v(vcc) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_dump_sb
end
let across = vecmax(abs(v(xdac.dump_sum) - v(vcc)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xoutput_dump_gb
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
let across = vecmax(abs(v(xdac.xlevel4_01.late_stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_bar) - v(xdac.level3_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_bar) - v(xdac.xlevel4_01.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level3_01) - v(xdac.xlevel4_01.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level3_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_bar) - v(xdac.level3_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.xlevel4_01.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - v(xdac.xlevel4_01.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_01.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_01.stack) - v(xdac.level3_01_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_01.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level3_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_01.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level3_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.level3_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.level4_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.xlevel4_01.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xup_dg
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xup_gs
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_01.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xup_gb
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.level4_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_01_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_01_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_bar) - v(xdac.level3_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_bar) - v(xdac.xlevel4_02.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level3_02) - v(xdac.xlevel4_02.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level3_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_bar) - v(xdac.level3_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.xlevel4_02.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - v(xdac.xlevel4_02.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_02.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_02.stack) - v(xdac.level3_02_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_02.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level3_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_02.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level3_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.level3_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.level4_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.xlevel4_02.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xup_dg
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xup_gs
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_02.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xup_gb
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.level4_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_02_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_02_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_bar) - v(xdac.level3_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_bar) - v(xdac.xlevel4_03.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level3_03) - v(xdac.xlevel4_03.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level3_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_bar) - v(xdac.level3_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.xlevel4_03.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - v(xdac.xlevel4_03.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_03.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_03.stack) - v(xdac.level3_03_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_03.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level3_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_03.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level3_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.level3_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.level4_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.xlevel4_03.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xup_dg
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xup_gs
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_03.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xup_gb
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.level4_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_03_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_03_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_bar) - v(xdac.xlevel4_04.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.xlevel4_04.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.xlevel4_04.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - v(xdac.xlevel4_04.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_04) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_04.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_04.stack) - v(xdac.bit_2_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_04.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_b_ds
end
let across = vecmax(abs(v(xdac.bit_2_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_04.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_b_sb
end
let across = vecmax(abs(v(xdac.bit_2_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.level4_04_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.xlevel4_04.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xup_dg
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xup_gs
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_04.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xup_gb
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.level4_04)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_04_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_04) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_04_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_bar) - v(xdac.level3_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_bar) - v(xdac.xlevel4_05.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level3_05) - v(xdac.xlevel4_05.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level3_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_bar) - v(xdac.level3_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.xlevel4_05.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - v(xdac.xlevel4_05.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_05.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_05.stack) - v(xdac.level3_05_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_05.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level3_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_05.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level3_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.level3_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.level4_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.xlevel4_05.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xup_dg
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xup_gs
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_05.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xup_gb
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.level4_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_05_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_05_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_bar) - v(xdac.level3_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_bar) - v(xdac.xlevel4_06.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level3_06) - v(xdac.xlevel4_06.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level3_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_bar) - v(xdac.level3_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.xlevel4_06.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - v(xdac.xlevel4_06.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_06.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_06.stack) - v(xdac.level3_06_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_06.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level3_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_06.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level3_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.level3_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.level4_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.xlevel4_06.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xup_dg
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xup_gs
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_06.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xup_gb
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.level4_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_06_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_06_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_stack) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_bar) - v(xdac.level3_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_bar) - v(xdac.xlevel4_07.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level3_07) - v(xdac.xlevel4_07.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_pb_db
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_stack) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level3_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_na_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_bar) - v(xdac.level3_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.xlevel4_07.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - v(xdac.xlevel4_07.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_07.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_07.stack) - v(xdac.level3_07_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_07.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level3_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_07.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level3_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_bar_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.level3_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.level4_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.xlevel4_07.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xup_dg
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xup_gs
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_07.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xup_gb
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.level4_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_07_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_07_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_bar) - v(xdac.level3_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level3_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level3_01) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_bar) - v(xdac.xlevel4_09.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_09.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_stack) - v(xdac.level3_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_a_gb
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.level3_01_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_b_dg
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level3_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_b_gs
end
let across = vecmax(abs(v(xdac.level4_09) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level3_01_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.xlevel4_09.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_09.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_09_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_09.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_09.stack) - v(xdac.level3_01)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_09.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_09.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level3_01) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.xlevel4_09.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xup_dg
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xup_gs
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_09.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xup_gb
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.level4_09)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_09_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_09) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_09_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_bar) - v(xdac.level3_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level3_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level3_02) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_bar) - v(xdac.xlevel4_10.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_10.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_stack) - v(xdac.level3_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_a_gb
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.level3_02_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_b_dg
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level3_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_b_gs
end
let across = vecmax(abs(v(xdac.level4_10) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level3_02_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.xlevel4_10.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_10.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_10_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_10.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_10.stack) - v(xdac.level3_02)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_10.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_10.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level3_02) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.xlevel4_10.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xup_dg
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xup_gs
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_10.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xup_gb
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.level4_10)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_10_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_10) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_10_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_bar) - v(xdac.level3_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level3_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level3_03) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_bar) - v(xdac.xlevel4_11.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_11.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_stack) - v(xdac.level3_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_a_gb
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.level3_03_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_b_dg
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level3_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_b_gs
end
let across = vecmax(abs(v(xdac.level4_11) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level3_03_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.xlevel4_11.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_11.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_11_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_11.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_11.stack) - v(xdac.level3_03)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_11.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_11.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level3_03) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.xlevel4_11.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xup_dg
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xup_gs
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_11.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xup_gb
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.level4_11)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_11_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_11) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_11_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_bar) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.bit_2) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_bar) - v(xdac.xlevel4_12.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_12.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_stack) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_a_gb
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.bit_2_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_b_dg
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_b_ds
end
let across = vecmax(abs(v(xdac.bit_2_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_b_gs
end
let across = vecmax(abs(v(xdac.level4_12) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_b_sb
end
let across = vecmax(abs(v(xdac.bit_2_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.xlevel4_12.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_12.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_12_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_12.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_12.stack) - v(xdac.bit_2)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_12.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_12.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.bit_2) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.xlevel4_12.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xup_dg
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xup_gs
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_12.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xup_gb
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.level4_12)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_12_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_12) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_12_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_bar) - v(xdac.level3_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level3_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level3_05) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_bar) - v(xdac.xlevel4_13.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_13.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_stack) - v(xdac.level3_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_a_gb
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.level3_05_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_b_dg
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level3_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_b_gs
end
let across = vecmax(abs(v(xdac.level4_13) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level3_05_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.xlevel4_13.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_13.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_13_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_13.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_13.stack) - v(xdac.level3_05)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_13.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_13.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level3_05) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.xlevel4_13.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xup_dg
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xup_gs
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_13.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xup_gb
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.level4_13)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_13_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_13) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_13_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_bar) - v(xdac.level3_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level3_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level3_06) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_bar) - v(xdac.xlevel4_14.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_14.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_stack) - v(xdac.level3_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_a_gb
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.level3_06_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_b_dg
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level3_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_b_gs
end
let across = vecmax(abs(v(xdac.level4_14) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level3_06_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.xlevel4_14.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_14.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_14_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_14.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_14.stack) - v(xdac.level3_06)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_14.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_14.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level3_06) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.xlevel4_14.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xup_dg
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xup_gs
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_14.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xup_gb
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.level4_14)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_14_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_14) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_14_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_pa_dg
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_pa_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_pa_gs
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_pa_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_pa_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_pa_gb
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_bar) - v(xdac.level3_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_pb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_pb_ds
end
let across = vecmax(abs(v(xdac.level3_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_pb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_pb_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_pb_sb
end
let across = vecmax(abs(v(xdac.level3_07) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_pb_gb
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_na_dg
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_bar) - v(xdac.xlevel4_15.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_na_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_15.late_stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_na_gs
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_na_db
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_na_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_na_gb
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_stack) - v(xdac.level3_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_nb_dg
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_nb_ds
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_nb_gs
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_nb_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_nb_sb
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xlate_nb_gb
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_a_dg
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_a_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_a_gs
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_a_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_a_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_a_gb
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.level3_07_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_b_dg
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_b_ds
end
let across = vecmax(abs(v(xdac.level3_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_b_gs
end
let across = vecmax(abs(v(xdac.level4_15) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_b_sb
end
let across = vecmax(abs(v(xdac.level3_07_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_b_gb
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_bar_a_dg
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.xlevel4_15.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_bar_a_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.xlevel4_15.stack)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_bar_a_gs
end
let across = vecmax(abs(v(xdac.level4_15_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_bar_a_db
end
let across = vecmax(abs(v(xdac.xlevel4_15.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_bar_a_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_bar_a_gb
end
let across = vecmax(abs(v(xdac.xlevel4_15.stack) - v(xdac.level3_07)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_bar_b_dg
end
let across = vecmax(abs(v(xdac.xlevel4_15.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_bar_b_ds
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_bar_b_gs
end
let across = vecmax(abs(v(xdac.xlevel4_15.stack) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_bar_b_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_bar_b_sb
end
let across = vecmax(abs(v(xdac.level3_07) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xdown_bar_b_gb
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.xlevel4_15.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xup_dg
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xup_gs
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_15.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xup_gb
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.level4_15)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_15_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_15) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_15_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xlevel4_08.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xlate_p_dg
end
let across = vecmax(abs(v(xdac.xlevel4_08.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xlate_p_ds
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xlate_p_gs
end
let across = vecmax(abs(v(xdac.xlevel4_08.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xlate_p_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xlate_p_sb
end
let across = vecmax(abs(v(xdac.bit_3) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xlate_p_gb
end
let across = vecmax(abs(v(xdac.xlevel4_08.late_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xlate_n_dg
end
let across = vecmax(abs(v(xdac.xlevel4_08.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xlate_n_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xlate_n_gs
end
let across = vecmax(abs(v(xdac.xlevel4_08.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xlate_n_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xlate_n_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xlate_n_gb
end
let across = vecmax(abs(v(xdac.level4_08) - v(xdac.bit_3_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xdown_dg
end
let across = vecmax(abs(v(xdac.level4_08) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xdown_ds
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xdown_gs
end
let across = vecmax(abs(v(xdac.level4_08) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xdown_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xdown_sb
end
let across = vecmax(abs(v(xdac.bit_3_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xdown_gb
end
let across = vecmax(abs(v(xdac.level4_08_bar) - v(xdac.bit_3)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xdown_bar_dg
end
let across = vecmax(abs(v(xdac.level4_08_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xdown_bar_ds
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xdown_bar_gs
end
let across = vecmax(abs(v(xdac.level4_08_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xdown_bar_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xdown_bar_sb
end
let across = vecmax(abs(v(xdac.bit_3) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xdown_bar_gb
end
let across = vecmax(abs(v(xdac.level4_08) - v(xdac.xlevel4_08.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xup_dg
end
let across = vecmax(abs(v(xdac.level4_08) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xup_ds
end
let across = vecmax(abs(v(xdac.xlevel4_08.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xup_gs
end
let across = vecmax(abs(v(xdac.level4_08) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xup_sb
end
let across = vecmax(abs(v(xdac.xlevel4_08.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xup_gb
end
let across = vecmax(abs(v(xdac.level4_08_bar) - v(xdac.level4_08)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xup_bar_dg
end
let across = vecmax(abs(v(xdac.level4_08_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xup_bar_ds
end
let across = vecmax(abs(v(xdac.level4_08) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xup_bar_gs
end
let across = vecmax(abs(v(xdac.level4_08_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xup_bar_sb
end
let across = vecmax(abs(v(xdac.level4_08) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xlevel4_08_xup_bar_gb
end
let across = vecmax(abs(v(xdac.xtop.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xlate_p_dg
end
let across = vecmax(abs(v(xdac.xtop.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xlate_p_ds
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xlate_p_gs
end
let across = vecmax(abs(v(xdac.xtop.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xlate_p_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xlate_p_sb
end
let across = vecmax(abs(v(xdac.bit_4) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xlate_p_gb
end
let across = vecmax(abs(v(xdac.xtop.late_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xlate_n_dg
end
let across = vecmax(abs(v(xdac.xtop.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xlate_n_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xlate_n_gs
end
let across = vecmax(abs(v(xdac.xtop.late_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xlate_n_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xlate_n_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xlate_n_gb
end
let across = vecmax(abs(v(xdac.top) - v(xdac.bit_4_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xdown_dg
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xdown_ds
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xdown_gs
end
let across = vecmax(abs(v(xdac.top) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xdown_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xdown_sb
end
let across = vecmax(abs(v(xdac.bit_4_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xdown_gb
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.bit_4)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xdown_bar_dg
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xdown_bar_ds
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xdown_bar_gs
end
let across = vecmax(abs(v(xdac.top_bar) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xdown_bar_db
end
let across = vecmax(abs(0 - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xdown_bar_sb
end
let across = vecmax(abs(v(xdac.bit_4) - 0))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xdown_bar_gb
end
let across = vecmax(abs(v(xdac.top) - v(xdac.xtop.late_bar)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xup_dg
end
let across = vecmax(abs(v(xdac.top) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xup_ds
end
let across = vecmax(abs(v(xdac.xtop.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xup_gs
end
let across = vecmax(abs(v(xdac.top) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xup_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xup_sb
end
let across = vecmax(abs(v(xdac.xtop.late_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xup_gb
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.top)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xup_bar_dg
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xup_bar_ds
end
let across = vecmax(abs(v(xdac.top) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xup_bar_gs
end
let across = vecmax(abs(v(xdac.top_bar) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xup_bar_db
end
let across = vecmax(abs(v(xdac.logic) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xup_bar_sb
end
let across = vecmax(abs(v(xdac.top) - v(xdac.logic)))
if across gt $hv_max
  set hv_max = "$&across"
  set hv_device = xdac_xtop_xup_bar_gb
end
.endc
.end
