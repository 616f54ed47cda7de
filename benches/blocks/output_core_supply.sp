output_core supply path from VCC to the pad, hot and cold
.param en=1 alpha=0.97 choke_l=16p choke_c=4f line_l=43p stub_l=70p

* supplies, enable, PTAT bias and replica currents, with a ripple source on VCC
Vsupply vccs 0 dc {vdd} ac 1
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

* block with choke, line, stub, pad and a 50 ohm load
Rsource IN 0 50
xdut IN OUT COL FEED VCC VDD 0 EN IB IBS IBD output_core
xchoke COL FEED 0 tline l={choke_l} c={choke_c}
xline OUT RFOUT 0 tline l={line_l} c=4f
xstub RFOUT 0 stub l={stub_l}
xpad RFOUT 0 rf_pad
Rload RFOUT 0 50

.include circuit/output_core.sp
.include circuit/tline.sp
.include circuit/stub.sp
.include circuit/rf_pad.sp

.control
* voltage at the pad for 1 V of ripple at the VCC pin, in the band
foreach enval 1 0
  set state = hot
  if $enval = 0
    set state = cold
  end
  alterparam en=$enval
  reset
  echo "output_core_supply: $state"
  ac lin 41 130e9 170e9
  let vcc_to_rfout_{$state}_max_db = vecmax(db(v(RFOUT) / v(VCC)))
  print vcc_to_rfout_{$state}_max_db
end
.endc
.end
