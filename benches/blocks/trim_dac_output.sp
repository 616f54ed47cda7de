* trim_dac: output resistance of I1
.include circuit/trim_dac.sp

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

* I1 held at a swept voltage, I2 and I3 into their mirror references
xdac vcc vdd 0 iref c0 c1 c2 c3 c4 i1 i2 i3 trim_dac
vforce i1 0 0.9
xload2 i2 i2 0 0 npn13G2 Nx=1
xload3 i3 i3 0 0 npn13G2 Nx=1

* Start each operating point near the working point, because a few codes at fast_hot
* do not converge from zero
.nodeset v(xdac.gate)=0.3 v(iref)=0.6 v(xdac.cascode_bias)=1.0 v(xdac.mirror_bias)=0.9
.nodeset v(xdac.sum)=1.5 v(xdac.fixed)=1.5
.control
set worst = 0
set worst_code = 0

* sweep the I1 node from 0.7 to 1.1 V at every code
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
  dc vforce 0.7 1.1 0.4
  let current = -i(vforce)
  let change = 100*abs(current[1]/current[0] - 1)
  if change gt $worst
    set worst = "$&change"
    set worst_code = $code
  end
end

* report
echo "i1_compliance_max_pct = $worst"
echo "i1_compliance_worst_code = $worst_code"
.endc
.end
