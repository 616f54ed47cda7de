output_core at the pad: output match, on-to-off ratio and attenuator loss
.param en=1 padded=1 alpha=0.97 choke_l=16p choke_c=4f line_l=43p stub_l=70p

* feed the supplies, EN, the PTAT bias current I3 and the replica currents at code 31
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
Rbias VCC IB 1meg
Bsignal VCC IBS i = {alpha*0.3333m}*(temper+273.15)/300.15
Rsignal VCC IBS 1meg
Bdump VCC IBD i = {(1-alpha)*0.3333m}*(temper+273.15)/300.15
Rdump VCC IBD 1meg

* load the core with its choke, and either the line, stub and pad or 50 ohm
xdut IN OUT COL FEED VCC VDD 0 EN IB IBS IBD output_core
xchoke COL FEED 0 tline l={choke_l} c={choke_c}
.if (padded == 1)
Vport1 IN 0 dc 0 ac 1 portnum 1 z0 50
xline OUT RFOUT 0 tline l={line_l} c=4f
xstub RFOUT 0 stub l={stub_l}
xpad RFOUT 0 rf_pad
Vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50
.else
Vsource src 0 dc 0 ac 1
Rsource src IN 50
Rload OUT 0 50
.endif

.include circuit/tline.sp
.include circuit/stub.sp
.include circuit/rf_pad.sp

.control
set num_threads=1

* take the match and transmission at the pad, hot then cold
sp lin 41 130e9 170e9 0
let s21_hot = db(s_2_1)
let s22_hot = db(s_2_2)
alterparam en=0
reset
sp lin 41 130e9 170e9 0
let s21_cold = db(s_2_1)
let s22_cold = db(s_2_2)

* take the attenuator loss at 150 GHz with OUT into 50 ohm, hot
alterparam en=1
alterparam padded=0
reset
ac lin 1 150e9 150e9
let att_loss_db = -db(v(OUT) / v(xdut.att))

* reduce to band figures
let s22_on_max_db = vecmax(sp1.s22_hot)
let s22_off_max_db = vecmax(sp2.s22_cold)
let s22_max_db = max(s22_on_max_db, s22_off_max_db)
let ratio = sp1.s21_hot - sp2.s21_cold
let ratio_min_db = vecmin(ratio)
print s22_on_max_db s22_off_max_db s22_max_db ratio_min_db att_loss_db
.endc
.end
