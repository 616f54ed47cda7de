output_core off-state noise temperature into 50 ohm
.param en=0 alpha=0.97 choke_l=16p choke_c=4f line_l=43p stub_l=70p source_dtemp=0

* supplies, enable, PTAT bias and replica currents
Vsupply vccs 0 dc {vdd}
Rsupply vccs VCC 0.5
Vlogic vdds 0 dc {vdd_logic}
Rlogic vdds VDD 10
.if (en == 1)
Renable EN VDD 1k
.else
Renable EN 0 1k
.endif
Bbias VCC IB i = 1.333m*(temper+273.15)/300.15
Rdac VCC IB 100k
Bsignal VCC IBS i = {alpha*0.3333m}*(temper+273.15)/300.15
Rsignal VCC IBS 1meg
Bdump VCC IBD i = {(1-alpha)*0.3333m}*(temper+273.15)/300.15
Rdump VCC IBD 1meg

* 50 ohm source at 290 K, block, noiseless 50 ohm load
* The source is warmed with dtemp, not temp=, because an instance temp= adds TNOM to
* the resistor's noise temperature in ngspice-45.
Vsource src 0 dc 0 ac 1
Rsource src IN 50 dtemp={source_dtemp}
xdut IN OUT COL FEED VCC VDD 0 EN IB IBS IBD output_core
xchoke COL FEED 0 tline l={choke_l} c={choke_c}
xline OUT RFOUT 0 tline l={line_l} c=4f
xstub RFOUT 0 stub l={stub_l}
xpad RFOUT 0 rf_pad
Rload RFOUT 0 50 noisy=0

* die temperature probe
Bdie die 0 V=temper
Rdie die 0 1k

.include circuit/output_core.sp
.include circuit/tline.sp
.include circuit/stub.sp
.include circuit/rf_pad.sp

.control
* set the source to 290 K at this corner's temperature
op
let die_c = v(die)
let dt = 16.85 - die_c
set source_dt = "$&dt"
alterparam source_dtemp = $source_dt
reset

* noise delivered into the load, off state
echo "output_core_noise: cold"
noise v(RFOUT) Vsource lin 41 130e9 170e9
setplot noise1
let tcold = onoise_spectrum^2 / (1.380649e-23 * 50)
let tcold_max_k = vecmax(tcold)
let tcold_min_k = vecmin(tcold)
let die_k = op1.die_c + 273.15
print tcold_max_k tcold_min_k die_k

* hot state for reference, same source
alterparam en=1
alterparam source_dtemp = $source_dt
reset
echo "output_core_noise: hot"
noise v(RFOUT) Vsource lin 41 130e9 170e9
setplot noise3
let thot = onoise_spectrum^2 / (1.380649e-23 * 50)
let thot_150_k = thot[20]
print thot_150_k
.endc
.end
