* testbench supplies and controls
* The including deck sets the parameters code, en, iref_on (0 leaves IREF absent)
* and ramp (1 for a power-up from 0 V in 1 ns at the start of a transient).
.include circuit/tline.sp
.include circuit/stub.sp
.include circuit/rf_pad.sp
.include circuit/gain_stage.sp
.include circuit/steer_stage.sp
.include circuit/output_core.sp
.include circuit/trim_dac.sp
.include circuit/rf_chain.sp
.include circuit/amplifier.sp
.include circuit/spotnoise.sp

* supplies
vvcc vcc_src 0 dc {vdd} ac 1 pwl(0 {vdd*start} 1n {vdd})
rvcc vcc_src vcc 0.2
vvdd vdd_src 0 dc {vdd_logic} pwl(0 {vdd_logic*start} 1n {vdd_logic})
rvdd vdd_src vdd 5
iiref 0 iref dc {50u*iref_on} pwl(0 {50u*iref_on*start} 2n {50u*iref_on})
riref iref 0 1meg

* control inputs
.param start={1-ramp}
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
ven en_src 0 dc {vdd_logic*en} pwl(0 {vdd_logic*en*start} 1n {vdd_logic*en})
ren en_src en 1k
vc0 c0_src 0 dc {vdd_logic*bit0} pwl(0 {vdd_logic*bit0*start} 1n {vdd_logic*bit0})
vc1 c1_src 0 dc {vdd_logic*bit1} pwl(0 {vdd_logic*bit1*start} 1n {vdd_logic*bit1})
vc2 c2_src 0 dc {vdd_logic*bit2} pwl(0 {vdd_logic*bit2*start} 1n {vdd_logic*bit2})
vc3 c3_src 0 dc {vdd_logic*bit3} pwl(0 {vdd_logic*bit3*start} 1n {vdd_logic*bit3})
vc4 c4_src 0 dc {vdd_logic*bit4} pwl(0 {vdd_logic*bit4*start} 1n {vdd_logic*bit4})
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k
rc4 c4_src c4 1k
