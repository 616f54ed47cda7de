* trim_dac: shaper loop, response to a small IREF step
.include circuit/trim_dac.sp

* Supplies, and IREF stepped up by 2 % at 5 us
vcc_source vcc_supply 0 {vdd}
rcc vcc_supply vcc 0.5
vdd_source vdd_supply 0 {vdd_logic}
rdd vdd_supply vdd 10
vstep step 0 pwl(0 0 5u 0 5.01u 1)
bi 0 iref i = 50u*(temper+273.15)/300.15*(1 + 0.02*v(step))
riref iref 0 1meg

* Code 31
rc0 vdd_supply c0 1k
rc1 vdd_supply c1 1k
rc2 vdd_supply c2 1k
rc3 vdd_supply c3 1k
rc4 vdd_supply c4 1k

* DAC into its loads
xdac vcc vdd 0 iref c0 c1 c2 c3 c4 i1 i2 i3 is id trim_dac
xload1 i1 i1 0 0 npn13G2 Nx=1
xload2 i2 i2 0 0 npn13G2 Nx=1
xload3 i3 i3 0 0 npn13G2 Nx=1
vsignal is 0 {vdd-0.3}
vdump id 0 {vdd-0.3}

.options method=gear reltol=1e-4 noopiter
.control
save v(xdac.shaper_feedback) v(xdac.shaper_input)
tran 5n 15u

* the feedback node's step, its overshoot and the input's own step
let before = -1e30
let after = -1e30
let peak = -1e30
let trough = -1e30
meas tran before avg v(xdac.shaper_feedback) from=4u to=5u
meas tran after avg v(xdac.shaper_feedback) from=14u to=15u
meas tran peak max v(xdac.shaper_feedback) from=5u to=15u
meas tran trough min v(xdac.shaper_feedback) from=5.01u to=15u
meas tran input_after avg v(xdac.shaper_input) from=14u to=15u
if (before gt -1e29) and (after gt -1e29) and (peak gt -1e29) and (trough gt -1e29)
  let overshoot = 100*(peak - after)/(after - before)
  let undershoot = 100*(before - trough)/(after - before)
  let step = 1e3*(after - before)
  echo "loop_step_mv = $&step"
  echo "loop_overshoot_pct = $&overshoot"
  echo "loop_undershoot_pct = $&undershoot"
end

* the time to settle within 1 % of the step, from the last sample outside the band
if (before gt -1e29) and (after gt -1e29)
  let outside = abs(v(xdac.shaper_feedback) - after) gt 0.01*abs(after - before)
  let settle = 1e6*(vecmax(outside*(time gt 5u)*time) - 5u)
  echo "loop_settle_us = $&settle"
end
.endc
.end
