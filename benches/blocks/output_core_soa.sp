output_core operating point and device limits, hot and cold
.param en=1 choke_l=25p choke_c=4f line_l=33p stub_l=42p

* supplies, enable and PTAT bias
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

* block with choke, line, stub, pad and a 50 ohm load
Rsource IN 0 50
xdut IN OUT COL FEED VCC VDD 0 EN IB output_core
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
  let vce_q1_{$state} = v(xdut.mid)
  let vce_q2_{$state} = v(COL) - v(xdut.mid)
  let vce_qref_{$state} = v(xdut.ref)
  let cbase_{$state} = v(xdut.cbase)
  let vce_{$state}_max = max(max(vce_q1_{$state}, vce_q2_{$state}), vce_qref_{$state})
  let tj_{$state}_max = v(die) + max(max(v(xdut.xq1.t), v(xdut.xq2.t)), v(xdut.xqref.t))
  let ie_{$state}_max_ma = 1e3 * max(max(@q.xdut.xq1.qnpn13g2[ic] / 6, @q.xdut.xq2.qnpn13g2[ic] / 6), @q.xdut.xqref.qnpn13g2[ic])
  let icascode_{$state}_ma = 1e3 * @q.xdut.xq2.qnpn13g2[ic]
  let icc_{$state}_ma = -1e3 * i(Vsupply)

  * largest voltage across any two terminals of each MOS
  let lv_inv_p = max(max(abs(v(xdut.enb) - v(xdut.enfilter)), abs(v(xdut.enb) - v(VDD))), abs(v(xdut.enfilter) - v(VDD)))
  let lv_inv_n = max(max(abs(v(xdut.enb) - v(xdut.enfilter)), abs(v(xdut.enb))), abs(v(xdut.enfilter)))
  let lv_ref = max(max(abs(v(xdut.ref) - v(xdut.enb)), abs(v(xdut.ref))), abs(v(xdut.enb)))
  let lv_base = max(max(abs(v(xdut.base) - v(xdut.enb)), abs(v(xdut.base))), abs(v(xdut.enb)))
  let lv_{$state}_max = max(max(lv_inv_p, lv_inv_n), max(lv_ref, lv_base))
  let hv_{$state}_max = max(max(abs(v(xdut.cbsw) - v(xdut.enb)), abs(v(xdut.cbsw))), abs(v(xdut.enb)))

  print vce_q1_{$state} vce_q2_{$state} vce_qref_{$state} cbase_{$state}
  print vce_{$state}_max tj_{$state}_max ie_{$state}_max_ma icascode_{$state}_ma icc_{$state}_ma lv_{$state}_max hv_{$state}_max
end
.endc
.end
