* sweep bench: ENR at 150 GHz against stage current
* Stage 1 and 2 references from one ideal current each, stage 3 at its fixed bias.
.param iref_stage=300u
.include circuit/tline.sp
.include circuit/stub.sp
.include circuit/rf_pad.sp
.include circuit/gain_stage.sp
.include circuit/output_core.sp
.include circuit/rf_chain.sp

vvcc vcc 0 dc {vdd} ac 1
vvdd vdd 0 dc {vdd_logic}
ven en 0 dc {vdd_logic}
ib1 vcc ib1 {iref_stage}
ib2 vcc ib2 {iref_stage}
ib3 vcc ib3 1.333m
xrterm in 0 0 rsil w=4u l=4.43u
xchain in rfout vcc vdd 0 en ib1 ib2 ib3 rf_chain
rload rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
foreach iref 75u 83u 91u 101u 111u 123u 136u 150u 165u 182u 201u 222u 245u 271u 299u 330u 364u 402u 443u 489u 540u 596u 658u 726u 802u 885u 977u 1078u 1190u 1313u 1450u 1600u
  alterparam iref_stage=$iref
  reset
  op
  let istage = @q.xchain.x1.xq1.qnpn13g2[ic]
  let istage2 = @q.xchain.x2.xq1.qnpn13g2[ic]
  set stage1 = $&istage
  set stage2 = $&istage2
  noise v(rfout) vvcc lin 41 130e9 170e9
  setplot noise1
  let iref_a = $iref + 0*frequency
  let istage_a = $stage1 + 0*frequency
  let istage2_a = $stage2 + 0*frequency
  wrdata sweep_{$iref}.dat onoise_spectrum iref_a istage_a istage2_a
  destroy all
end
.endc
.end
