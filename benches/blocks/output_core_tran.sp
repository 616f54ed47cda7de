output_core power-up and enable transient
.param choke_l=16p choke_c=4f line_l=43p stub_l=70p enstart=1 ibon=1 alpha=0.97
.param enfirst={enstart*vdd_logic} ensecond={(1-enstart)*vdd_logic}

* supplies ramp in 1 ns, the DAC's I3 and replica currents follow in 2 ns, EN toggles with 50 ps edges
Vsupply vccs 0 dc {vdd} pwl(0 0 1n {vdd})
Rsupply vccs VCC 0.5
Vlogic vdds 0 dc {vdd_logic} pwl(0 0 1n {vdd_logic})
Rlogic vdds VDD 10
Venable ens 0 dc 0 pwl(0 0 1n {enfirst} 100n {enfirst} 100.05n {ensecond} 200n {ensecond} 200.05n {enfirst})
Renable ens EN 1k
Ibias VCC IB dc 0 pwl(0 0 2n {1.333m*ibon})
Rdac VCC IB 100k
Isignal VCC IBS dc 0 pwl(0 0 2n {alpha*0.3333m})
Rsignal VCC IBS 1meg
Idump VCC IBD dc 0 pwl(0 0 2n {(1-alpha)*0.3333m})
Rdump VCC IBD 1meg

* block with choke, line, stub, pad and a 50 ohm load
Rsource IN 0 50
xdut IN OUT COL FEED VCC VDD 0 EN IB IBS IBD output_core
Vcascode FEED feedchoke dc 0
xchoke COL feedchoke 0 tline l={choke_l} c={choke_c}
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

.options method=gear reltol=1e-4
.save v(COL) v(FEED) v(IBS) v(IBD) v(xdut.tail) v(xdut.ref) v(xdut.base) v(xdut.enb) v(xdut.enfilter) v(EN) v(VDD)
.save v(xdut.xq1.t) v(xdut.xqref.t) v(die) i(Vcascode) i(Vsupply)
.save v(xdut.xqs1.t) v(xdut.xqs2.t) v(xdut.xqs3.t) v(xdut.xqs4.t) v(xdut.xqs5.t) v(xdut.xqs6.t)
.save v(xdut.xqd1.t) v(xdut.xqd2.t) v(xdut.xqd3.t) v(xdut.xqd4.t) v(xdut.xqd5.t)
.save @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xqref.qnpn13g2[ic]
.save @q.xdut.xqs1.qnpn13g2[ic] @q.xdut.xqs2.qnpn13g2[ic] @q.xdut.xqs3.qnpn13g2[ic]
.save @q.xdut.xqs4.qnpn13g2[ic] @q.xdut.xqs5.qnpn13g2[ic] @q.xdut.xqs6.qnpn13g2[ic]
.save @q.xdut.xqd1.qnpn13g2[ic] @q.xdut.xqd2.qnpn13g2[ic] @q.xdut.xqd3.qnpn13g2[ic]
.save @q.xdut.xqd4.qnpn13g2[ic] @q.xdut.xqd5.qnpn13g2[ic]

.control
* power-up hot, power-up cold, and power-up hot with IB absent
foreach run 1 2 3
  set name = hot
  alterparam enstart=1
  alterparam ibon=1
  if $run = 2
    set name = cold
    alterparam enstart=0
  end
  if $run = 3
    set name = nobias
    alterparam ibon=0
  end
  reset
  echo "output_core_tran: power-up $name"
  tran 5p 300n 0 20p

  * HBT voltages, junction temperatures and emitter currents over the whole run
  let vce_q1 = v(xdut.tail)
  let vce_signal = v(COL) - v(xdut.tail)
  let vce_dump = v(FEED) - v(xdut.tail)
  let vce_qref = v(xdut.ref)
  let tran_{$name}_vce_max = max(max(vecmax(vce_q1), vecmax(vce_signal)), max(vecmax(vce_dump), vecmax(vce_qref)))
  let tj = max(v(xdut.xq1.t), v(xdut.xqref.t))
  let ie = max(@q.xdut.xq1.qnpn13g2[ic] / 6, @q.xdut.xqref.qnpn13g2[ic])
  foreach device xqs1 xqs2 xqs3 xqs4 xqs5 xqs6 xqd1 xqd2 xqd3 xqd4 xqd5
    let tj = max(tj, v(xdut.{$device}.t))
    let ie = max(ie, @q.xdut.{$device}.qnpn13g2[ic] / 2)
  end
  let tran_{$name}_tj_max = vecmax(v(die) + tj)
  let tran_{$name}_ie_max_ma = 1e3 * vecmax(ie)

  * MOS terminal pairs over the whole run
  let lv_inv = max(max(abs(v(xdut.enb) - v(xdut.enfilter)), abs(v(xdut.enb) - v(VDD))), max(abs(v(xdut.enfilter) - v(VDD)), max(abs(v(xdut.enfilter)), abs(v(xdut.enb)))))
  let lv_switch = max(abs(v(xdut.ref) - v(xdut.enb)), abs(v(xdut.ref)))
  let tran_{$name}_lv_max = max(vecmax(lv_inv), vecmax(lv_switch))

  * signal cascode current, through the choke, and supply current at the end of each phase
  meas tran i_first find i(Vcascode) at=99.9n
  meas tran i_second find i(Vcascode) at=199.9n
  meas tran i_third find i(Vcascode) at=299.9n
  meas tran icc_first find i(Vsupply) at=99.9n
  meas tran icc_second find i(Vsupply) at=199.9n
  let tran_{$name}_i_first_ma = 1e3 * i_first
  let tran_{$name}_i_second_ma = 1e3 * i_second
  let tran_{$name}_i_third_ma = 1e3 * i_third
  let tran_{$name}_icc_first_ma = -1e3 * icc_first
  let tran_{$name}_icc_second_ma = -1e3 * icc_second
  print tran_{$name}_vce_max tran_{$name}_tj_max tran_{$name}_ie_max_ma tran_{$name}_lv_max
  print tran_{$name}_i_first_ma tran_{$name}_i_second_ma tran_{$name}_i_third_ma tran_{$name}_icc_first_ma tran_{$name}_icc_second_ma

  * switching times: 98 % of the final current after EN rises, 1 % after it falls
  if $run < 3
    let ion = i_third
    let edge_on = 200n
    let edge_off = 100n
    if $run = 2
      let ion = i_second
      let edge_on = 100n
      let edge_off = 200n
    end
    let level_on = 0.98 * ion
    let level_off = 0.01 * ion
    let t_on = -1
    let t_off = -1
    meas tran t_on when i(Vcascode)=level_on rise=1 from=$&edge_on
    meas tran t_off when i(Vcascode)=level_off fall=1 from=$&edge_off
    let tran_{$name}_on_ns = 1e9 * (t_on - edge_on)
    let tran_{$name}_off_ns = 1e9 * (t_off - edge_off)
    print tran_{$name}_on_ns tran_{$name}_off_ns
  end
  destroy all
end
.endc
.end
