* trim_dac: start-up from zero supplies with IREF arriving late
.include circuit/trim_dac.sp

* VCC and VDD ramp in 10 us, IREF arrives at 30 us
vcc_source vcc_supply 0 dc {vdd} pwl(0 0 10u {vdd})
rcc vcc_supply vcc 0.5
vdd_source vdd_supply 0 dc {vdd_logic} pwl(0 0 10u {vdd_logic})
rdd vdd_supply vdd 10
vgate arrival 0 dc 1 pwl(0 0 30u 0 31u 1)
bi 0 iref i = 50u*(temper+273.15)/300.15*v(arrival)
riref iref 0 1meg

* Code 31 from the VDD supply
rc0 vdd_supply c0 1k
rc1 vdd_supply c1 1k
rc2 vdd_supply c2 1k
rc3 vdd_supply c3 1k
rc4 vdd_supply c4 1k

* DAC into its loads
xdac vcc vdd 0 iref c0 c1 c2 c3 c4 i1 i2 i2s i2d i3 trim_dac
vprobe1 i1 load1 0
vprobe2 i2 load2 0
vprobe3 i3 load3 0
xload1 load1 load1 0 0 npn13G2 Nx=1
xload2 load2 load2 0 0 npn13G2 Nx=1
xload3 load3 load3 0 0 npn13G2 Nx=1
vsignal i2s 0 {vdd-0.3}
vdump i2d 0 {vdd-0.3}

.options method=gear reltol=1e-4 noopiter
.control

* reference currents from the operating point with every source at its final value
op
let reference = vector(4)
let reference[0] = i(vprobe1)
let reference[1] = i(vprobe2)
let reference[2] = i(vprobe3)
let reference[3] = i(vsignal) + i(vdump)
set reference_plot = $curplot

* power up, IREF absent until 30 us
save i(vprobe1) i(vprobe2) i(vprobe3) i(vsignal) i(vdump)
tran 20n 80u

* each output's final value, its error against the operating point and its settling from 30 us
set worst_error = 0
set worst_settle = 0
set count = 0
foreach output 1 2 3 steer
  if $count lt 3
    let current = i(vprobe$output)
  else
    let current = i(vsignal) + i(vdump)
  end
  let final = -1e30
  meas tran final avg current from=78u to=80u
  if final gt -1e29
    let target = {$reference_plot}.reference[$count]
    let error = 100*abs(final/target - 1)
    let worst = max($worst_error, error)
    set worst_error = "$&worst"
    let outside = abs(current - final) gt 0.01*abs(final)
    let settle = 1e6*(vecmax(outside*time) - 30u)
    let worst = max($worst_settle, settle)
    set worst_settle = "$&worst"
    let microamps = 1e6*final
    echo "startup_final_{$output}_ua = $&microamps"
    let next = $count + 1
    set count = "$&next"
  end
end
if $count eq 4
  echo "startup_error_pct = $worst_error"
  echo "startup_settle_us = $worst_settle"
end
.endc
.end
