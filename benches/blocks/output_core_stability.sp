output_core mu from 1 to 300 GHz, hot and cold
.param en=1 alpha=0.97 choke_l=16p choke_c=4f line_l=43p stub_l=70p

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

* block with choke, line, stub and pad
Vport1 IN 0 dc 0 ac 1 portnum 1 z0 50
xdut IN OUT COL FEED VCC VDD 0 EN IB IBS IBD output_core
xchoke COL FEED 0 tline l={choke_l} c={choke_c}
xline OUT RFOUT 0 tline l={line_l} c=4f
xstub RFOUT 0 stub l={stub_l}
xpad RFOUT 0 rf_pad
Vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.include circuit/output_core.sp
.include circuit/tline.sp
.include circuit/stub.sp
.include circuit/rf_pad.sp

.control
* mu = (1 - |S11|^2) / (|S22 - delta conj(S11)| + |S12 S21|), written out in parts
echo "output_core_stability: hot"
sp lin 300 1e9 300e9 0
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let re_term = real(s_2_2) - real(delta) * real(s_1_1) - imag(delta) * imag(s_1_1)
let im_term = imag(s_2_2) - imag(delta) * real(s_1_1) + real(delta) * imag(s_1_1)
let mu_hot = (1 - mag(s_1_1)^2) / (sqrt(re_term^2 + im_term^2) + mag(s_1_2 * s_2_1))
alterparam en=0
reset
echo "output_core_stability: cold"
sp lin 300 1e9 300e9 0
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let re_term = real(s_2_2) - real(delta) * real(s_1_1) - imag(delta) * imag(s_1_1)
let im_term = imag(s_2_2) - imag(delta) * real(s_1_1) + real(delta) * imag(s_1_1)
let mu_cold = (1 - mag(s_1_1)^2) / (sqrt(re_term^2 + im_term^2) + mag(s_1_2 * s_2_1))

* worst over the sweep
let mu_on_min = vecmin(sp1.mu_hot)
let mu_off_min = vecmin(mu_cold)
print mu_on_min mu_off_min
.endc
.end
