* trim_dac: currents at every code and both temperature ends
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

* Supplies and reference
vcc_source vcc_supply 0 {vdd}
rcc vcc_supply vcc 0.5
vdd_source vdd_supply 0 {vdd_logic}
rdd vdd_supply vdd 10
bi 0 iref i = 50u*(temper+273.15)/300.15
riref iref 0 1meg

* Code pins from VDD-level drivers, the code set by one swept source
vcode code 0 0
bc0 c0_drive 0 v = v(vdd_supply)*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
bc1 c1_drive 0 v = v(vdd_supply)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bc2 c2_drive 0 v = v(vdd_supply)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bc3 c3_drive 0 v = v(vdd_supply)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bc4 c4_drive 0 v = v(vdd_supply)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
rc0 c0_drive c0 1k
rc1 c1_drive c1 1k
rc2 c2_drive c2 1k
rc3 c3_drive c3 1k
rc4 c4_drive c4 1k

* I1, I2 and I3 into Nx = 1 mirror references, IS and ID held 0.3 V below VCC
xdac vcc vdd 0 iref c0 c1 c2 c3 c4 i1 i2 i3 is id trim_dac
vprobe1 i1 load1 0
vprobe2 i2 load2 0
vprobe3 i3 load3 0
xload1 load1 load1 0 0 npn13G2 Nx=1
xload2 load2 load2 0 0 npn13G2 Nx=1
xload3 load3 load3 0 0 npn13G2 Nx=1
vsignal is 0 {vdd-0.3}
vdump id 0 {vdd-0.3}

.control
let law = vector(32)
let law[0] = law_00
let law[1] = law_01
let law[2] = law_02
let law[3] = law_03
let law[4] = law_04
let law[5] = law_05
let law[6] = law_06
let law[7] = law_07
let law[8] = law_08
let law[9] = law_09
let law[10] = law_10
let law[11] = law_11
let law[12] = law_12
let law[13] = law_13
let law[14] = law_14
let law[15] = law_15
let law[16] = law_16
let law[17] = law_17
let law[18] = law_18
let law[19] = law_19
let law[20] = law_20
let law[21] = law_21
let law[22] = law_22
let law[23] = law_23
let law[24] = law_24
let law[25] = law_25
let law[26] = law_26
let law[27] = law_27
let law[28] = law_28
let law[29] = law_29
let law[30] = law_30
let law[31] = law_31

* sweep the code at the corner's own temperature, then at 27 C, -40 C and 85 C
set error_max = 0
set step_min = 1e9
set backwards = 0
set decoder_errors = 0
set ends = ( corner room cold hot )
set temperatures = ( 0 27 -40 85 )
set lower_nodes = ( level4_01 level4_02 level4_03 level4_04 level4_05 level4_06 level4_07 level4_08 level4_09 level4_10 level4_11 level4_12 level4_13 level4_14 level4_15 )
set count = 1
foreach end $ends
  if $count gt 1
    option temp = $temperatures[$count]
  end
  dc vcode 0 31 1
  let signal = i(vsignal)
  let dump = i(vdump)
  let total = signal + dump
  let alpha = signal/total
  let error = 20*log10(alpha/law)
  let largest = max($error_max, vecmax(abs(error)))
  set error_max = "$&largest"
  let step = 20*log10(alpha[1,31]/alpha[0,30])
  let smallest = min($step_min, vecmin(step))
  set step_min = "$&smallest"
  let count = $backwards + mean(step le 0)*length(step)
  set backwards = "$&count"

  * check each unit's switch gates against the code
  * Below half scale a unit's signal switches are in parallel, so either gate turns it on, and its
  * dump switches in series; above half scale the reverse. Unit 16 has the top bit alone.
  let top = v(xdac.top)/v(vdd)
  let top_bar = v(xdac.top_bar)/v(vdd)
  let k = 1
  while k le 31
    let expected = v(code) ge k - 0.5
    if k eq 16
      let signal_on = top
      let dump_on = top_bar
    else
      let j = k - 16*(k gt 16)
      set lower = $lower_nodes[$&j]
      let low = v(xdac.{$lower})/v(vdd)
      let low_bar = v(xdac.{$lower}_bar)/v(vdd)
      let either = (top + low + abs(top - low))/2
      let both = (top + low - abs(top - low))/2
      let either_bar = (top_bar + low_bar + abs(top_bar - low_bar))/2
      let both_bar = (top_bar + low_bar - abs(top_bar - low_bar))/2
      if k lt 16
        let signal_on = either
        let dump_on = both_bar
      else
        let signal_on = both
        let dump_on = either_bar
      end
    end
    let wrong = (abs(expected - signal_on) gt 0.1) + (abs(1 - expected - dump_on) gt 0.1)
    let count = $decoder_errors + mean(wrong)*length(wrong)
    set decoder_errors = "$&count"
    let k = k + 1
  end

  * keep the code 31 figures
  let value = i(vprobe1)[31]
  set i1_$end = "$&value"
  let value = i(vprobe2)[31]
  set i2_$end = "$&value"
  let value = i(vprobe3)[31]
  set i3_$end = "$&value"
  let value = total[31]
  set steer_$end = "$&value"
  set plot_$end = $curplot
  let next = $count + 1
  set count = "$&next"
end

* report alpha at the corner's own temperature
setplot $plot_corner
let index = 0
while index lt 32
  let value = alpha[index]
  if index lt 10
    echo "alpha_code_0$&index = $&value"
  else
    echo "alpha_code_$&index = $&value"
  end
  let index = index + 1
end
let spread = 100*(vecmax(total) - vecmin(total))/mean(total)
let first = 1e6*total[0]
let last = 1e6*total[31]
echo "steer_code_00_ua = $&first"
echo "steer_code_31_ua = $&last"
echo "steer_spread_pct = $&spread"
echo "alpha_error_max_db = $error_max"
echo "alpha_step_min_db = $step_min"
echo "alpha_backward_steps = $backwards"
echo "decoder_errors = $decoder_errors"

* supply current at code 31
let supply = -1e3*i(vcc_source)[31]
let logic = -1e6*i(vdd_source)[31]
let own = supply - 1e3*(i(vprobe1)[31] + i(vprobe2)[31] + i(vprobe3)[31] + total[31])
let pin = v(iref)[31]
echo "vcc_code_31_ma = $&supply"
echo "vdd_code_31_ua = $&logic"
echo "dac_own_ma = $&own"
echo "iref_pin_v = $&pin"

* currents at 27 C and the temperature factors at code 31
let value = 1e6*$i1_room
echo "i1_ua = $&value"
let value = 1e6*$i2_room
echo "i2_ua = $&value"
let value = 1e6*$i3_room
echo "i3_ua = $&value"
let value = 1e6*$steer_room
echo "steer_ua = $&value"
let value = $i1_cold/$i1_room
echo "i1_factor_cold = $&value"
let value = $i1_hot/$i1_room
echo "i1_factor_hot = $&value"
let value = $i2_cold/$i2_room
echo "i2_factor_cold = $&value"
let value = $i2_hot/$i2_room
echo "i2_factor_hot = $&value"
let value = $steer_cold/$steer_room
echo "steer_factor_cold = $&value"
let value = $steer_hot/$steer_room
echo "steer_factor_hot = $&value"
let value = $i3_cold/$i3_room
echo "i3_factor_cold = $&value"
let value = $i3_hot/$i3_room
echo "i3_factor_hot = $&value"
let value = 100*abs($i3_cold/$i3_room/(233.15/300.15) - 1)
echo "i3_ptat_error_cold_pct = $&value"
let value = 100*abs($i3_hot/$i3_room/(358.15/300.15) - 1)
echo "i3_ptat_error_hot_pct = $&value"
let value = 100*abs($steer_cold/$steer_room/(233.15/300.15) - 1)
echo "steer_ptat_error_cold_pct = $&value"
let value = 100*abs($steer_hot/$steer_room/(358.15/300.15) - 1)
echo "steer_ptat_error_hot_pct = $&value"

* IS + ID against I3 at both temperature ends
let value = 100*abs(($steer_cold/$steer_room)/($i3_cold/$i3_room) - 1)
echo "steer_to_i3_error_cold_pct = $&value"
let value = 100*abs(($steer_hot/$steer_room)/($i3_hot/$i3_room) - 1)
echo "steer_to_i3_error_hot_pct = $&value"
.endc
.end
