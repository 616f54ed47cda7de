output_core reflection behind the attenuator, hot and cold
.param en=1 alpha=0.97 choke_l=16p choke_c=4f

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

* block seen from OUT, and a copy of its attenuator for de-embedding
Vport1 IN 0 dc 0 ac 1 portnum 1 z0 50
xdut IN OUT COL FEED VCC VDD 0 EN IB IBS IBD output_core
xchoke COL FEED 0 tline l={choke_l} c={choke_c}
Vport2 OUT 0 dc 0 ac 1 portnum 2 z0 50
Vport3 ACOPY 0 dc 0 ac 1 portnum 3 z0 50
xattcopy ACOPY BCOPY 0 output_core_attenuator
Vport4 BCOPY 0 dc 0 ac 1 portnum 4 z0 50

.include circuit/output_core.sp
.include circuit/tline.sp

.control
* remove the attenuator from the reflection at OUT
echo "output_core_match: hot"
sp lin 41 130e9 170e9 0
let d = s_2_2 - s_4_4
let gamma_hot = mag(d / (s_3_4 * s_4_3 + s_3_3 * d))
let att_loss_150_db = -db(s_4_3[20])
alterparam en=0
reset
echo "output_core_match: cold"
sp lin 41 130e9 170e9 0
let d = s_2_2 - s_4_4
let gamma_cold = mag(d / (s_3_4 * s_4_3 + s_3_3 * d))

* band figures
let gamma_on_max = vecmax(sp1.gamma_hot)
let gamma_off_max = vecmax(gamma_cold)
let att_loss_150_db = sp1.att_loss_150_db
print att_loss_150_db gamma_on_max gamma_off_max
.endc
.end
