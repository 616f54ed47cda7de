output_core S-parameters in the band, hot and cold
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
* run hot, then cold
echo "output_core_sparam: hot"
sp lin 41 130e9 170e9 0
let s21_hot = db(s_2_1)
let s22_hot = db(s_2_2)
let s11_hot = db(s_1_1)
let matched_hot = s21_hot - db(sqrt(1 - mag(s_1_1)^2))
alterparam en=0
reset
echo "output_core_sparam: cold"
sp lin 41 130e9 170e9 0
let s21_cold = db(s_2_1)
let s22_cold = db(s_2_2)
let ratio = sp1.s21_hot - s21_cold

* band figures, and the gain with the input conjugate-matched
let s21_on_150_db = sp1.s21_hot[20]
let gain_matched_on_150_db = sp1.matched_hot[20]
let ratio_min_db = vecmin(ratio)
let s22_on_max_db = vecmax(sp1.s22_hot)
let s22_off_max_db = vecmax(s22_cold)
let s11_on_max_db = vecmax(sp1.s11_hot)
print s21_on_150_db gain_matched_on_150_db ratio_min_db s22_on_max_db s22_off_max_db s11_on_max_db
.endc
.end
