* sweep bench: ENR at 150 GHz against alpha and stage-1 current
* The sweep script sets shaped and ptat from the corner's temperature.
.include circuit/tline.sp
.include circuit/stub.sp
.include circuit/rf_pad.sp
.include circuit/gain_stage.sp
.include circuit/steer_stage.sp
.include circuit/output_core.sp
.include circuit/rf_chain.sp

* supplies and ideal bias currents
vvcc vcc 0 dc {vdd} ac 1
vvdd vdd 0 dc {vdd_logic}
ven en 0 dc {vdd_logic}
ii1 vcc ib1 dc {1.0m*shaped}
ii2 vcc ib2 dc {1.0m*shaped}
ii2s vcc ib2s dc {0.2m*shaped*0.97}
ii2d vcc ib2d dc {0.2m*shaped*0.03}
ii3 vcc ib3 dc {1.333m*ptat}

* terminated chain into a noiseless load
xrterm in 0 0 rsil w=4u l=4.43u
xchain in rfout vcc vdd 0 en ib1 ib2 ib2s ib2d ib3 rf_chain
rload rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
let nominal = @ii1[dc]
set i1_nominal = $&nominal
let total = @ii2s[dc] + @ii2d[dc]
set i2_total = $&total

* alpha from the top down, geometric, I1 nominal
* The last point is the floor: 0.1 % of stage 2's current in the signal cascode.
* Each noise analysis solves its own operating point, and the collector currents
* are read from it afterwards, so no separate op is run.
foreach value 0.9900 0.8860 0.7929 0.7096 0.6350 0.5683 0.5086 0.4552 0.4073 0.3646 0.3263 0.2920 0.2613 0.2338 0.2093 0.1873 0.1676 0.1500 0.0010
  alter ii2s dc = $value*$i2_total
  alter ii2d dc = (1 - $value)*$i2_total
  noise v(rfout) vvcc lin 41 130e9 170e9
  let current = @q.xchain.x1.xq1.qnpn13g2[ic]
  set stage1_a = $&current
  let current = @q.xchain.x2.xq1.qnpn13g2[ic]
  set stage2_a = $&current
  let current = @q.xchain.x2.xqs1.qnpn13g2[ic] + @q.xchain.x2.xqs2.qnpn13g2[ic] + @q.xchain.x2.xqs3.qnpn13g2[ic] + @q.xchain.x2.xqs4.qnpn13g2[ic] + @q.xchain.x2.xqs5.qnpn13g2[ic]
  set signal_a = $&current
  setplot noise1
  let alpha = $value + 0*frequency
  let i1 = $i1_nominal + 0*frequency
  let stage1 = $stage1_a + 0*frequency
  let stage2 = $stage2_a + 0*frequency
  let signal = $signal_a + 0*frequency
  wrdata sweep_alpha_{$value}.dat onoise_spectrum alpha i1 stage1 stage2 signal
  destroy all
end

* stage-1 current at alpha 0.97
alter ii2s dc = 0.97*$i2_total
alter ii2d dc = 0.03*$i2_total
foreach value 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.25
  alter ii1 dc = $value*$i1_nominal
  noise v(rfout) vvcc lin 41 130e9 170e9
  let current = @q.xchain.x1.xq1.qnpn13g2[ic]
  set stage1_a = $&current
  let current = @q.xchain.x2.xq1.qnpn13g2[ic]
  set stage2_a = $&current
  let current = @q.xchain.x2.xqs1.qnpn13g2[ic] + @q.xchain.x2.xqs2.qnpn13g2[ic] + @q.xchain.x2.xqs3.qnpn13g2[ic] + @q.xchain.x2.xqs4.qnpn13g2[ic] + @q.xchain.x2.xqs5.qnpn13g2[ic]
  set signal_a = $&current
  setplot noise1
  let alpha = 0.97 + 0*frequency
  let i1 = $value*$i1_nominal + 0*frequency
  let stage1 = $stage1_a + 0*frequency
  let stage2 = $stage2_a + 0*frequency
  let signal = $signal_a + 0*frequency
  wrdata sweep_stage1_{$value}.dat onoise_spectrum alpha i1 stage1 stage2 signal
  destroy all
end
.endc
.end
