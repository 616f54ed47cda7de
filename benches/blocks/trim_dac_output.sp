* trim_dac: output resistance of I1
.include circuit/trim_dac.sp
.csparam vdd_logic_value = {vdd_logic}

* Supplies, reference and code inputs
vcc_source vcc_supply 0 {vdd}
rcc vcc_supply vcc 0.5
vdd_source vdd_supply 0 {vdd_logic}
rdd vdd_supply vdd 10
iref 0 iref 50u
rref iref 0 1meg
vc0 c0_drive 0 0
vc1 c1_drive 0 0
vc2 c2_drive 0 0
vc3 c3_drive 0 0
vc4 c4_drive 0 0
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

.control
set worst = 0
set worst_code = 0

* sweep the I1 node from 0.7 to 1.1 V at every code
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let value = $code
  let bit0 = value - 2*floor(value/2)
  let bit1 = floor(value/2) - 2*floor(value/4)
  let bit2 = floor(value/4) - 2*floor(value/8)
  let bit3 = floor(value/8) - 2*floor(value/16)
  let bit4 = floor(value/16)
  let level = bit0*vdd_logic_value
  alter vc0 dc = $&level
  let level = bit1*vdd_logic_value
  alter vc1 dc = $&level
  let level = bit2*vdd_logic_value
  alter vc2 dc = $&level
  let level = bit3*vdd_logic_value
  alter vc3 dc = $&level
  let level = bit4*vdd_logic_value
  alter vc4 dc = $&level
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
