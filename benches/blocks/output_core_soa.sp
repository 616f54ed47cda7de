output_core operating point and device limits, hot and cold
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

* block with choke, line, stub, pad and a 50 ohm load
Rsource IN 0 50
xdut IN OUT COL FEED VCC VDD 0 EN IB IBS IBD output_core
xchoke COL FEED 0 tline l={choke_l} c={choke_c}
xline OUT RFOUT 0 tline l={line_l} c=4f
xstub RFOUT 0 stub l={stub_l}
xpad RFOUT 0 rf_pad
Rload RFOUT 0 50

* die temperature probe
Bdie die 0 V=temper
Rdie die 0 1k

.include circuit/output_core.sp
.include circuit/tline.sp
.include circuit/stub.sp
.include circuit/rf_pad.sp

.control
foreach enval 1 0
  set state = hot
  if $enval = 0
    set state = cold
  end
  alterparam en=$enval
  reset
  echo "output_core_soa: $state"
  op

  * HBT collector-emitter voltages, junction temperatures and emitter currents
  let vce_q1_{$state} = v(xdut.tail)
  let vce_signal_{$state} = v(COL) - v(xdut.tail)
  let vce_dump_{$state} = v(FEED) - v(xdut.tail)
  let vce_qref_{$state} = v(xdut.ref)
  let ibs_{$state} = v(IBS)
  let ibd_{$state} = v(IBD)
  let vce_{$state}_max = max(max(vce_q1_{$state}, vce_signal_{$state}), max(vce_dump_{$state}, vce_qref_{$state}))
  let tj_{$state}_max = v(die) + max(v(xdut.xq1.t), v(xdut.xqref.t))
  let ie_{$state}_max_ma = 1e3 * max(@q.xdut.xq1.qnpn13g2[ic] / 6, @q.xdut.xqref.qnpn13g2[ic])
  let isignal_{$state}_ma = 0
  let idump_{$state}_ma = 0
  foreach device xqs1 xqs2 xqs3 xqs4 xqs5 xqs6 xqd1 xqd2 xqd3 xqd4 xqd5
    let tj_{$state}_max = max(tj_{$state}_max, v(die) + v(xdut.{$device}.t))
    let ie_{$state}_max_ma = max(ie_{$state}_max_ma, 1e3 * @q.xdut.{$device}.qnpn13g2[ic] / 2)
  end
  foreach device xqs1 xqs2 xqs3 xqs4 xqs5 xqs6
    let isignal_{$state}_ma = isignal_{$state}_ma + 1e3 * @q.xdut.{$device}.qnpn13g2[ic]
  end
  foreach device xqd1 xqd2 xqd3 xqd4 xqd5
    let idump_{$state}_ma = idump_{$state}_ma + 1e3 * @q.xdut.{$device}.qnpn13g2[ic]
  end
  let icc_{$state}_ma = -1e3 * i(Vsupply)

  * largest voltage across any two terminals of each MOS
  let lv_inv_p = max(max(abs(v(xdut.enb) - v(xdut.enfilter)), abs(v(xdut.enb) - v(VDD))), abs(v(xdut.enfilter) - v(VDD)))
  let lv_inv_n = max(max(abs(v(xdut.enb) - v(xdut.enfilter)), abs(v(xdut.enb))), abs(v(xdut.enfilter)))
  let lv_ref = max(max(abs(v(xdut.ref) - v(xdut.enb)), abs(v(xdut.ref))), abs(v(xdut.enb)))
  let lv_{$state}_max = max(max(lv_inv_p, lv_inv_n), lv_ref)

  print vce_q1_{$state} vce_signal_{$state} vce_dump_{$state} vce_qref_{$state} ibs_{$state} ibd_{$state}
  print vce_{$state}_max tj_{$state}_max ie_{$state}_max_ma isignal_{$state}_ma idump_{$state}_ma icc_{$state}_ma lv_{$state}_max
end
.endc
.end
