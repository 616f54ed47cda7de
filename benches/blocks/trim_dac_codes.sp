* trim_dac: output currents at every code
.include circuit/trim_dac.sp
.csparam law_00 = {trim_law_00}
.csparam law_01 = {trim_law_01}
.csparam law_02 = {trim_law_02}
.csparam law_03 = {trim_law_03}
.csparam law_04 = {trim_law_04}
.csparam law_05 = {trim_law_05}
.csparam law_06 = {trim_law_06}
.csparam law_07 = {trim_law_07}
.csparam law_08 = {trim_law_08}
.csparam law_09 = {trim_law_09}
.csparam law_10 = {trim_law_10}
.csparam law_11 = {trim_law_11}
.csparam law_12 = {trim_law_12}
.csparam law_13 = {trim_law_13}
.csparam law_14 = {trim_law_14}
.csparam law_15 = {trim_law_15}
.csparam law_16 = {trim_law_16}
.csparam law_17 = {trim_law_17}
.csparam law_18 = {trim_law_18}
.csparam law_19 = {trim_law_19}
.csparam law_20 = {trim_law_20}
.csparam law_21 = {trim_law_21}
.csparam law_22 = {trim_law_22}
.csparam law_23 = {trim_law_23}
.csparam law_24 = {trim_law_24}
.csparam law_25 = {trim_law_25}
.csparam law_26 = {trim_law_26}
.csparam law_27 = {trim_law_27}
.csparam law_28 = {trim_law_28}
.csparam law_29 = {trim_law_29}
.csparam law_30 = {trim_law_30}
.csparam law_31 = {trim_law_31}

* Supplies, reference and code inputs
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
vcc_source vcc_supply 0 {vdd}
rcc vcc_supply vcc 0.5
vdd_source vdd_supply 0 {vdd_logic}
rdd vdd_supply vdd 10
iref 0 iref 50u
rref iref 0 1meg
vc0 c0_drive 0 {bit0*vdd_logic}
vc1 c1_drive 0 {bit1*vdd_logic}
vc2 c2_drive 0 {bit2*vdd_logic}
vc3 c3_drive 0 {bit3*vdd_logic}
vc4 c4_drive 0 {bit4*vdd_logic}
rc0 c0_drive c0 1k
rc1 c1_drive c1 1k
rc2 c2_drive c2 1k
rc3 c3_drive c3 1k
rc4 c4_drive c4 1k

* DAC into diode-connected mirror references
xdac vcc vdd 0 iref c0 c1 c2 c3 c4 i1 i2 i3 trim_dac
vprobe1 i1 load1 0
vprobe2 i2 load2 0
vprobe3 i3 load3 0
xload1 load1 load1 0 0 npn13G2 Nx=1
xload2 load2 load2 0 0 npn13G2 Nx=1
xload3 load3 load3 0 0 npn13G2 Nx=1

* Start each operating point near the working point, because a few codes at fast_hot
* do not converge from zero
.nodeset v(xdac.gate)=0.3 v(iref)=0.6 v(xdac.cascode_bias)=1.0 v(xdac.mirror_bias)=0.9
.nodeset v(xdac.sum)=1.5 v(xdac.fixed)=1.5
.control
set law_error = 0
set pair_error = 0
set step_min = 1e9
set step_max = -1e9
set ratio_min = 1e9
set lv_max = 0
set lv_min = 0
set hv_max = 0
set decoder_errors = 0
set previous = 0
set previous_law = 0
set table = ( )

* step the code through every value
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let value = $code
  let bit = value - 2*floor(value/2)
  alterparam bit0 = $&bit
  let bit = floor(value/2) - 2*floor(value/4)
  alterparam bit1 = $&bit
  let bit = floor(value/4) - 2*floor(value/8)
  alterparam bit2 = $&bit
  let bit = floor(value/8) - 2*floor(value/16)
  alterparam bit3 = $&bit
  let bit = floor(value/16)
  alterparam bit4 = $&bit
  reset
  op

  * record the currents against the law
  let current1 = i(vprobe1)
  let current2 = i(vprobe2)
  let error = 100*abs(current1/law_$code - 1)
  let worst = max($law_error, error)
  set law_error = "$&worst"
  let error = 100*abs(current2/current1 - 1)
  let worst = max($pair_error, error)
  set pair_error = "$&worst"
  let microamps = 1e6*current1
  set table = ( $table "$&microamps" )
  if value gt 0
    let step = 100*(current1 - $previous)/$previous
    let lowest = min($step_min, step)
    let highest = max($step_max, step)
    set step_min = "$&lowest"
    set step_max = "$&highest"
    let ratio = (current1 - $previous)/(law_$code - $previous_law)
    let lowest = min($ratio_min, ratio)
    set ratio_min = "$&lowest"
  end
  set previous = "$&current1"
  let target = law_$code
  set previous_law = "$&target"

  * check the decoder outputs against the rails
  let supply = v(vdd)
  foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let expected = value ge $k
    let output = v(xdac.therm_$k)/supply
    if expected
      if output lt 0.9
        let count = $decoder_errors + 1
        set decoder_errors = "$&count"
      end
    else
      if output gt 0.1
        let count = $decoder_errors + 1
        set decoder_errors = "$&count"
      end
    end
  end

  * track the largest LV and HV voltages
  foreach node vdd iref xdac.gate xdac.reference_drain xdac.reference_source xdac.bias_drain xdac.bias_source xdac.stack_drain xdac.stack_source xdac.mirror_bias_drain xdac.mirror_bias_source xdac.fixed_drain xdac.fixed_source xdac.drain_00 xdac.drain_01 xdac.drain_02 xdac.drain_03 xdac.drain_04 xdac.drain_05 xdac.drain_06 xdac.drain_07 xdac.drain_08 xdac.drain_09 xdac.drain_10 xdac.drain_11 xdac.drain_12 xdac.drain_13 xdac.drain_14 xdac.drain_15 xdac.drain_16 xdac.drain_17 xdac.drain_18 xdac.drain_19 xdac.drain_20 xdac.drain_21 xdac.drain_22 xdac.drain_23 xdac.drain_24 xdac.drain_25 xdac.drain_26 xdac.drain_27 xdac.drain_28 xdac.drain_29 xdac.drain_30 xdac.drain_31 xdac.source_00 xdac.source_01 xdac.source_02 xdac.source_03 xdac.source_04 xdac.source_05 xdac.source_06 xdac.source_07 xdac.source_08 xdac.source_09 xdac.source_10 xdac.source_11 xdac.source_12 xdac.source_13 xdac.source_14 xdac.source_15 xdac.source_16 xdac.source_17 xdac.source_18 xdac.source_19 xdac.source_20 xdac.source_21 xdac.source_22 xdac.source_23 xdac.source_24 xdac.source_25 xdac.source_26 xdac.source_27 xdac.source_28 xdac.source_29 xdac.source_30 xdac.source_31
    let highest = max($lv_max, v($node))
    let lowest = min($lv_min, v($node))
    set lv_max = "$&highest"
    set lv_min = "$&lowest"
  end
  foreach node xdac.sum xdac.fixed xdac.bias_mirror xdac.cascode_bias xdac.mirror_bias xdac.mirror_bias_top xdac.sum_tap xdac.output_1_tap xdac.output_2_tap xdac.fixed_tap xdac.output_3_tap i1 i2 i3
    let across = max($hv_max, v(vcc) - v($node))
    set hv_max = "$&across"
  end
  foreach node xdac.sum xdac.fixed xdac.bias_mirror xdac.cascode_bias xdac.mirror_bias xdac.mirror_bias_top xdac.sum_tap xdac.output_1_tap xdac.output_2_tap xdac.fixed_tap xdac.output_3_tap
    let across = max($hv_max, v($node))
    set hv_max = "$&across"
  end

  * keep the code 31 figures
  if value eq 31
    let fixed = 1e6*i(vprobe3)
    let own = 1e6*(-i(vcc_source) - i(vdd_source) + 50u - current1 - current2 - i(vprobe3))
    let pin_voltage = v(iref)
  end
end

* report, the table only now because ngspice's notes on stderr can split lines during an analysis
set code = 0
foreach microamps $table
  if $code lt 10
    echo "i1_code_0{$code}_ua = $microamps"
  else
    echo "i1_code_{$code}_ua = $microamps"
  end
  let next = $code + 1
  set code = "$&next"
end
let lv_across = $lv_max - $lv_min
echo "i1_law_error_max_pct = $law_error"
echo "i1_i2_error_max_pct = $pair_error"
echo "i1_step_min_pct = $step_min"
echo "i1_step_max_pct = $step_max"
echo "i1_step_ratio_min = $ratio_min"
echo "i3_ua = $&fixed"
let error = 100*abs(fixed/1333.333 - 1)
echo "i3_error_pct = $&error"
echo "dac_own_ua = $&own"
echo "iref_pin_v = $&pin_voltage"
echo "lv_max_v = $&lv_across"
echo "hv_max_v = $hv_max"
echo "decoder_errors = $decoder_errors"
.endc
.end
