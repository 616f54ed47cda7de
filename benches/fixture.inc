* testbench supplies and controls
* The including deck sets the parameters code, en, iref_on (0 leaves IREF absent)
* and ramp (1 for a power-up from 0 V at the start of a transient). A .control loop
* changes them with `alterparam code=N` and `reset`, which also re-reads the nodeset
* guesses of benches/nodeset.inc for that code, or, in a deck without those guesses,
* with `alter vcode dc = N` and `alter venable dc = 0`.
.include circuit/tline.sp
.include circuit/stub.sp
.include circuit/rf_pad.sp
.include circuit/gain_stage.sp
.include circuit/output_core.sp
.include circuit/trim_dac.sp
.include circuit/rf_chain.sp
.include circuit/amplifier.sp
.include circuit/spotnoise.sp

* power-up timing
* Both supplies rise in 10 us, the soft start of the chip's regulators. IREF follows
* from 10 us to 12 us, once its generator has headroom.
.param start={1-ramp}
.param supply_rise=10u iref_delay=10u iref_rise=2u

* supplies
vvcc vcc_src 0 dc {vdd} ac 1 pwl(0 {vdd*start} {supply_rise} {vdd})
rvcc vcc_src vcc 0.2
vvdd vdd_src 0 dc {vdd_logic} pwl(0 {vdd_logic*start} {supply_rise} {vdd_logic})
rvdd vdd_src vdd 5

* PTAT reference, 50 uA at 27 C, behind its generator's 1 Mohm compliance
* The zero-volt source measures the current into the pin.
biref 0 iref_source i = {50u*iref_on}*(temper+273.15)/300.15*({start}+{ramp}*min(max((time-{iref_delay})/{iref_rise}, 0), 1))
riref iref_source 0 1meg
viref iref_source iref dc 0

* control inputs
* The code and the state are set on two level sources, and each logic pin is driven at
* VDD level from them through 1 kohm, so a pin follows the VDD ramp at power-up.
vcode code_level 0 dc {code}
venable enable_level 0 dc {en}
rcode code_level 0 1meg
renable enable_level 0 1meg
ben en_src 0 v = v(vdd_src)*(v(enable_level) > 0.5)
bc0 c0_src 0 v = v(vdd_src)*(floor(v(code_level)+0.5) - 2*floor((v(code_level)+0.5)/2))
bc1 c1_src 0 v = v(vdd_src)*(floor((v(code_level)+0.5)/2) - 2*floor((v(code_level)+0.5)/4))
bc2 c2_src 0 v = v(vdd_src)*(floor((v(code_level)+0.5)/4) - 2*floor((v(code_level)+0.5)/8))
bc3 c3_src 0 v = v(vdd_src)*(floor((v(code_level)+0.5)/8) - 2*floor((v(code_level)+0.5)/16))
bc4 c4_src 0 v = v(vdd_src)*(floor((v(code_level)+0.5)/16) - 2*floor((v(code_level)+0.5)/32))
ren en_src en 1k
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k
rc4 c4_src c4 1k
