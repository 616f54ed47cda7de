* sweep bench: ENR at 150 GHz against alpha and stage-1 current
* The sweep script sets shaped and ptat from the corner's temperature. The currents
* are the DAC's outputs at 27 C, each an ideal source.
.include circuit/tline.sp
.include circuit/stub.sp
.include circuit/rf_pad.sp
.include circuit/gain_stage.sp
.include circuit/output_core.sp
.include circuit/rf_chain.sp
.param i1=1.2m i2=1.0m i3=1.533333m steer=0.383333m

* supplies and ideal bias currents
* The noise input is a current into the termination, which the RF share's ac run reuses.
vvcc vcc 0 dc {vdd}
iin 0 in dc 0 ac 1
vvdd vdd 0 dc {vdd_logic}
ven en 0 dc {vdd_logic}
ii1 vcc ib1 dc {i1*shaped}
ii2 vcc ib2 dc {i2*shaped}
ii3 vcc ib3 dc {i3*ptat}
iis vcc ibs dc {steer*ptat*0.97}
iid vcc ibd dc {steer*ptat*0.03}

* terminated chain into a noiseless load
xrterm in 0 0 rsil w=4u l=4.43u
xchain in rfout vcc vdd 0 en ib1 ib2 ib3 ibs ibd rf_chain
rload rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
let nominal = @ii1[dc]
set i1_nominal = $&nominal
let total = @iis[dc] + @iid[dc]
set steer_total = $&total

* alpha from the top down in steps of 4 %, I1 nominal
* The law is interpolated between these points, so a coarser grid shows up as uneven code steps.
* The last point is the floor: 0.1 % of the output stage's current in the signal cascode.
* Each point's operating point gives the collector currents, the signal cascode's from the
* drop on the output choke's series resistor, because the extracted output core keeps no
* cascode's name. The ac run takes the signal cascode's collector voltage at 150 GHz, which
* the script turns into the RF share.
foreach value 0.9990 0.9700 0.9312 0.8940 0.8582 0.8239 0.7909 0.7593 0.7289 0.6997 0.6718 0.6449 0.6191 0.5943 0.5706 0.5477 0.5258 0.5048 0.4846 0.4652 0.4466 0.4287 0.4116 0.3951 0.3793 0.3642 0.3496 0.3356 0.3222 0.3093 0.2969 0.2850 0.2736 0.2627 0.2522 0.2421 0.2324 0.2231 0.2142 0.2056 0.1974 0.1895 0.1819 0.1746 0.1677 0.1610 0.1545 0.1483 0.1424 0.1367 0.1312 0.1260 0.1209 0.1161 0.1115 0.1070 0.1027 0.0986 0.0947 0.0909 0.0873 0.0010
  alter iis dc = $value*$steer_total
  alter iid dc = (1 - $value)*$steer_total
  op
  let current = @q.xchain.x1.xq1.qnpn13g2[ic]
  set stage1_a = $&current
  let current = @q.xchain.x3.xq1.qnpn13g2[ic]
  set output_a = $&current
  let current = (v(xchain.feed3) - v(xchain.xpad.xchoke.mid))/@r.xchain.xpad.xchoke.r1[resistance]
  set signal_a = $&current
  noise v(rfout) iin lin 41 130e9 170e9
  ac lin 1 150e9 150e9
  let swing = mag(v(xchain.col3))
  set swing_v = $&swing
  setplot noise1
  let alpha = $value + 0*frequency
  let i1 = $i1_nominal + 0*frequency
  let stage1 = $stage1_a + 0*frequency
  let output = $output_a + 0*frequency
  let signal = $signal_a + 0*frequency
  let collector = $swing_v + 0*frequency
  wrdata sweep_alpha_{$value}.dat onoise_spectrum alpha i1 stage1 output signal collector
  destroy all
end

* stage-1 current at alpha 0.97
alter iis dc = 0.97*$steer_total
alter iid dc = 0.03*$steer_total
foreach value 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20 1.30
  alter ii1 dc = $value*$i1_nominal
  op
  let current = @q.xchain.x1.xq1.qnpn13g2[ic]
  set stage1_a = $&current
  let current = @q.xchain.x3.xq1.qnpn13g2[ic]
  set output_a = $&current
  let current = (v(xchain.feed3) - v(xchain.xpad.xchoke.mid))/@r.xchain.xpad.xchoke.r1[resistance]
  set signal_a = $&current
  noise v(rfout) iin lin 41 130e9 170e9
  setplot noise1
  let alpha = 0.97 + 0*frequency
  let i1 = $value*$i1_nominal + 0*frequency
  let stage1 = $stage1_a + 0*frequency
  let output = $output_a + 0*frequency
  let signal = $signal_a + 0*frequency
  let collector = 0*frequency
  wrdata sweep_stage1_{$value}.dat onoise_spectrum alpha i1 stage1 output signal collector
  destroy all
end
.endc
.end
