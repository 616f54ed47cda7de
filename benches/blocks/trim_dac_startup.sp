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
xdac vcc vdd 0 iref c0 c1 c2 c3 c4 i1 i2 i3 is id trim_dac
vprobe1 i1 load1 0
vprobe2 i2 load2 0
vprobe3 i3 load3 0
vprobes is bases 0
vprobed id based 0
xload1 load1 load1 0 0 npn13G2 Nx=1
xload2 load2 load2 0 0 npn13G2 Nx=1
xload3 load3 load3 0 0 npn13G2 Nx=1

* Cascode bases of the output stage
* Six signal and five dump replicas, each a diode-connected Nx = 2 device over 0.34 kohm, share
* an emitter node held a diode and 0.6 kohm above VSS, and each base carries 1.2 pF with 1 ohm.
xreplica_s1 bases bases es1 0 npn13G2 Nx=2
xreplica_s2 bases bases es2 0 npn13G2 Nx=2
xreplica_s3 bases bases es3 0 npn13G2 Nx=2
xreplica_s4 bases bases es4 0 npn13G2 Nx=2
xreplica_s5 bases bases es5 0 npn13G2 Nx=2
xreplica_s6 bases bases es6 0 npn13G2 Nx=2
xreplica_d1 based based ed1 0 npn13G2 Nx=2
xreplica_d2 based based ed2 0 npn13G2 Nx=2
xreplica_d3 based based ed3 0 npn13G2 Nx=2
xreplica_d4 based based ed4 0 npn13G2 Nx=2
xreplica_d5 based based ed5 0 npn13G2 Nx=2
xemitter_s1 es1 rep 0 rppd w=1u l=1u
xemitter_s2 es2 rep 0 rppd w=1u l=1u
xemitter_s3 es3 rep 0 rppd w=1u l=1u
xemitter_s4 es4 rep 0 rppd w=1u l=1u
xemitter_s5 es5 rep 0 rppd w=1u l=1u
xemitter_s6 es6 rep 0 rppd w=1u l=1u
xemitter_d1 ed1 rep 0 rppd w=1u l=1u
xemitter_d2 ed2 rep 0 rppd w=1u l=1u
xemitter_d3 ed3 rep 0 rppd w=1u l=1u
xemitter_d4 ed4 rep 0 rppd w=1u l=1u
xemitter_d5 ed5 rep 0 rppd w=1u l=1u
xrep_resistor rep rep_diode 0 rppd w=1u l=2u
xrep_diode rep_diode rep_diode 0 0 npn13G2 Nx=2
xrep_capacitor rep 0 cap_cmim w=10u l=10u
xbase_cap_s bases damp_s cap_cmim w=28u l=28u
xbase_damp_s damp_s 0 0 rsil w=16u l=1u
xbase_cap_d based damp_d cap_cmim w=28u l=28u
xbase_damp_d damp_d 0 0 rsil w=16u l=1u

.options method=gear reltol=1e-4 noopiter
.control

* reference currents and base voltages from the operating point with every source at its final value
op
let reference = vector(6)
let reference[0] = i(vprobe1)
let reference[1] = i(vprobe2)
let reference[2] = i(vprobe3)
let reference[3] = i(vprobes) + i(vprobed)
let reference[4] = v(bases)
let reference[5] = v(based)
set reference_plot = $curplot

* power up, IREF absent until 30 us
save i(vprobe1) i(vprobe2) i(vprobe3) i(vprobes) i(vprobed) v(bases) v(based)
tran 20n 80u

* each output's final value, its error against the operating point and its settling from 30 us
set worst_error = 0
set worst_settle = 0
set count = 0
foreach output 1 2 3 steer
  if $count lt 3
    let current = i(vprobe$output)
  else
    let current = i(vprobes) + i(vprobed)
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
    echo "startup_settle_{$output}_us = $&settle"
    let next = $count + 1
    set count = "$&next"
  end
end
if $count eq 4
  echo "startup_error_pct = $worst_error"
  echo "startup_settle_us = $worst_settle"
end

* I3's arrival against IS + ID and both cascode bases
* IS + ID is up once it and both base voltages stay above 90 % of their final values, and I3
* arrives when it first reaches 10 % of its own.
let steer = i(vprobes) + i(vprobed)
let steer_final = -1e30
let signal_final = -1e30
let dump_final = -1e30
let i3_final = -1e30
meas tran steer_final avg steer from=78u to=80u
meas tran signal_final avg v(bases) from=78u to=80u
meas tran dump_final avg v(based) from=78u to=80u
meas tran i3_final avg i(vprobe3) from=78u to=80u
if (steer_final gt 0) and (signal_final gt 0) and (dump_final gt 0) and (i3_final gt 0)
  let low = (steer lt 0.9*steer_final) or (v(bases) lt 0.9*signal_final) or (v(based) lt 0.9*dump_final)
  let steer_up = 1e6*(vecmax(low*time) - 30u)
  let i3_on = 1e6*(vecmin(time + 1*(i(vprobe3) lt 0.1*i3_final)) - 30u)
  let lag = i3_on - steer_up
  echo "startup_steer_up_us = $&steer_up"
  echo "startup_i3_on_us = $&i3_on"
  echo "startup_i3_lag_us = $&lag"
end
.endc
.end
