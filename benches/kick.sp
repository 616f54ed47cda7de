* kick bench: 1 ps current pulses into inner nodes
.param code=31 en=1 ramp=0 iref_on=1
.include benches/fixture.inc
xdut rfout vcc vdd 0 en iref c0 c1 c2 c3 c4 spotnoise
rload rfout 0 50
.include benches/nodeset.inc

* one 1 fC pulse a node, 510 ps apart
* Each node is judged in its own 510 ps period, from 10 ps before its kick to the next
* kick, so one transient a state serves every node.
ik01 0 xdut.xamp.xchain.in2 pulse(0 1m 10p 0.5p 0.5p 0.5p 1)
ik02 0 xdut.xamp.xchain.in3 pulse(0 1m 520p 0.5p 0.5p 0.5p 1)
ik03 0 xdut.xamp.xchain.col1 pulse(0 1m 1030p 0.5p 0.5p 0.5p 1)
ik04 0 xdut.xamp.xchain.col2 pulse(0 1m 1540p 0.5p 0.5p 0.5p 1)
ik05 0 xdut.xamp.xchain.col3 pulse(0 1m 2050p 0.5p 0.5p 0.5p 1)
ik06 0 xdut.xamp.xchain.x1.cbase pulse(0 1m 2560p 0.5p 0.5p 0.5p 1)
ik07 0 xdut.xamp.xchain.x2.cbase pulse(0 1m 3070p 0.5p 0.5p 0.5p 1)
ik08 0 xdut.xamp.ibs pulse(0 1m 3580p 0.5p 0.5p 0.5p 1)
ik09 0 xdut.xamp.ibd pulse(0 1m 4090p 0.5p 0.5p 0.5p 1)
ik10 0 xdut.xamp.xchain.x3.tail pulse(0 1m 4600p 0.5p 0.5p 0.5p 1)
ik11 0 xdut.xamp.xchain.x3.base pulse(0 1m 5110p 0.5p 0.5p 0.5p 1)
ik12 0 xdut.xamp.xchain.x3.rep pulse(0 1m 5620p 0.5p 0.5p 0.5p 1)

.control
set wr_singlescale
set wr_vecnames
save xdut.xamp.xchain.in2 xdut.xamp.xchain.in3 xdut.xamp.xchain.col1 xdut.xamp.xchain.col2 xdut.xamp.xchain.col3 xdut.xamp.xchain.x1.cbase xdut.xamp.xchain.x2.cbase xdut.xamp.ibs xdut.xamp.ibd xdut.xamp.xchain.x3.tail xdut.xamp.xchain.x3.base xdut.xamp.xchain.x3.rep
foreach enval 1 0
  set state = on
  if $enval = 0
    set state = off
  end
  alterparam en=$enval
  reset

  * kick every node in turn and record each one's ringing
  * A 1 ps step limit is enough because the late windows see a slow tail, not ringing.
  tran 0.5p 6120p 0 1p
  let k01_in2 = v(xdut.xamp.xchain.in2)
  let k02_in3 = v(xdut.xamp.xchain.in3)
  let k03_col1 = v(xdut.xamp.xchain.col1)
  let k04_col2 = v(xdut.xamp.xchain.col2)
  let k05_col3 = v(xdut.xamp.xchain.col3)
  let k06_cbase1 = v(xdut.xamp.xchain.x1.cbase)
  let k07_cbase2 = v(xdut.xamp.xchain.x2.cbase)
  let k08_signal_base3 = v(xdut.xamp.ibs)
  let k09_dump_base3 = v(xdut.xamp.ibd)
  let k10_tail3 = v(xdut.xamp.xchain.x3.tail)
  let k11_base3 = v(xdut.xamp.xchain.x3.base)
  let k12_replica3 = v(xdut.xamp.xchain.x3.rep)
  wrdata kick_{$state}.dat k01_in2 k02_in3 k03_col1 k04_col2 k05_col3 k06_cbase1 k07_cbase2 k08_signal_base3 k09_dump_base3 k10_tail3 k11_base3 k12_replica3
  destroy all
end
.endc
.end
