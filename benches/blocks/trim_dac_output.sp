* trim_dac: output compliance
.include circuit/trim_dac.sp
.param code=0
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* Supplies, reference and code pins
vcc_source vcc_supply 0 {vdd}
rcc vcc_supply vcc 0.5
vdd_source vdd_supply 0 {vdd_logic}
rdd vdd_supply vdd 10
bi 0 iref i = 50u*(temper+273.15)/300.15
riref iref 0 1meg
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

* I1, I2 and I3 held at one swept voltage, IS and ID at another, set below VCC
xdac vcc vdd 0 iref c0 c1 c2 c3 c4 i1 i2 i3 is id trim_dac
vlow low 0 0.75
vprobe1 i1 low 0
vprobe2 i2 low 0
vprobe3 i3 low 0
vheadroom vcc steered 0.3
vsignal steered is 0
vdump steered id 0

.control
set worst_low = 0
set worst_steer = 0
set worst_alpha = 0
foreach code 0 31
  alterparam code = $code
  reset

  * I1, I2 and I3 from 0.75 to 1.0 V
  dc vlow 0.75 1.0 0.25
  foreach output 1 2 3
    let current = i(vprobe$output)
    let change = 100*abs(current[1]/current[0] - 1)
    let largest = max($worst_low, change)
    set worst_low = "$&largest"
  end

  * IS and ID from 1.2 V below VCC to 0.3 V below it
  dc vheadroom 1.2 0.3 -0.9
  let signal = -i(vsignal)
  let dump = -i(vdump)
  let change = 100*max(abs(signal[1]/signal[0] - 1), abs(dump[1]/dump[0] - 1))
  let largest = max($worst_steer, change)
  set worst_steer = "$&largest"
  let alpha = signal/(signal + dump)
  let change = abs(20*log10(alpha[1]/alpha[0]))
  let largest = max($worst_alpha, change)
  set worst_alpha = "$&largest"
end
echo "low_compliance_max_pct = $worst_low"
echo "steer_compliance_max_pct = $worst_steer"
echo "alpha_compliance_max_db = $worst_alpha"
.endc
.end
