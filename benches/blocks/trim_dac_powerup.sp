* trim_dac: power-up without IREF, then start-up
.include circuit/trim_dac.sp

* VCC rises first, VDD after it, IREF only at 3 us
vcc_source vcc_supply 0 pwl(0 0 1u {vdd})
rcc vcc_supply vcc 0.5
vdd_source vdd_supply 0 pwl(0 0 0.5u 0 1.5u {vdd_logic})
rdd vdd_supply vdd 10
iref 0 iref pwl(0 0 3u 0 3.1u 50u)
rref iref 0 1meg

* Code 31, every pin tied to VDD
rc0 vdd c0 1k
rc1 vdd c1 1k
rc2 vdd c2 1k
rc3 vdd c3 1k
rc4 vdd c4 1k

* DAC into diode-connected mirror references
xdac vcc vdd 0 iref c0 c1 c2 c3 c4 i1 i2 i3 trim_dac
vprobe_i1 i1 load1 0
vprobe_i2 i2 load2 0
vprobe_i3 i3 load3 0
xload1 load1 load1 0 0 npn13G2 Nx=1
xload2 load2 load2 0 0 npn13G2 Nx=1
xload3 load3 load3 0 0 npn13G2 Nx=1

.options method=gear reltol=1e-4 noinit
.control
save all
tran 1n 5u 0 2n

* outputs before IREF arrives and at the end
let off_window = (time ge 2.5u) and (time lt 3u)
let on_window = (time ge 4.9u)
foreach output i1 i2 i3
  let current = 1e6*i(vprobe_$output)
  let off = vecmax(abs(current)*off_window)
  let on = mean(current*on_window)/mean(on_window)
  echo "{$output}_off_ua = $&off"
  echo "{$output}_start_ua = $&on"
end

* largest LV and HV voltages over the whole run
set lv_max = 0
set lv_min = 0
set hv_max = 0
foreach node vdd iref xdac.gate xdac.reference_drain xdac.reference_source xdac.bias_drain xdac.bias_source xdac.stack_drain xdac.stack_source xdac.mirror_bias_drain xdac.mirror_bias_source xdac.fixed_drain xdac.fixed_source xdac.drain_00 xdac.source_00 xdac.drain_01 xdac.source_01 xdac.drain_02 xdac.source_02 xdac.drain_03 xdac.source_03 xdac.drain_04 xdac.source_04 xdac.drain_05 xdac.source_05 xdac.drain_06 xdac.source_06 xdac.drain_07 xdac.source_07 xdac.drain_08 xdac.source_08 xdac.drain_09 xdac.source_09 xdac.drain_10 xdac.source_10 xdac.drain_11 xdac.source_11 xdac.drain_12 xdac.source_12 xdac.drain_13 xdac.source_13 xdac.drain_14 xdac.source_14 xdac.drain_15 xdac.source_15 xdac.drain_16 xdac.source_16 xdac.drain_17 xdac.source_17 xdac.drain_18 xdac.source_18 xdac.drain_19 xdac.source_19 xdac.drain_20 xdac.source_20 xdac.drain_21 xdac.source_21 xdac.drain_22 xdac.source_22 xdac.drain_23 xdac.source_23 xdac.drain_24 xdac.source_24 xdac.drain_25 xdac.source_25 xdac.drain_26 xdac.source_26 xdac.drain_27 xdac.source_27 xdac.drain_28 xdac.source_28 xdac.drain_29 xdac.source_29 xdac.drain_30 xdac.source_30 xdac.drain_31 xdac.source_31
  let highest = max($lv_max, vecmax(v($node)))
  let lowest = min($lv_min, vecmin(v($node)))
  set lv_max = "$&highest"
  set lv_min = "$&lowest"
end
foreach node xdac.sum xdac.fixed xdac.bias_mirror xdac.cascode_bias xdac.mirror_bias xdac.mirror_bias_top xdac.sum_tap xdac.output_1_tap xdac.output_2_tap xdac.fixed_tap xdac.output_3_tap i1 i2 i3
  let across = max($hv_max, vecmax(v(vcc) - v($node)))
  set hv_max = "$&across"
end
foreach node xdac.sum xdac.fixed xdac.bias_mirror xdac.cascode_bias xdac.mirror_bias xdac.mirror_bias_top xdac.sum_tap xdac.output_1_tap xdac.output_2_tap xdac.fixed_tap xdac.output_3_tap
  let across = max($hv_max, vecmax(v($node)))
  set hv_max = "$&across"
end
let lv_across = $lv_max - $lv_min
echo "lv_max_v = $&lv_across"
echo "hv_max_v = $hv_max"
.endc
.end
