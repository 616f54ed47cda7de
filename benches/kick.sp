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
ik07 0 xdut.xamp.ib2s pulse(0 1m 3070p 0.5p 0.5p 0.5p 1)
ik08 0 xdut.xamp.ib2d pulse(0 1m 3580p 0.5p 0.5p 0.5p 1)
ik09 0 xdut.xamp.xchain.x2.tail pulse(0 1m 4090p 0.5p 0.5p 0.5p 1)
ik10 0 xdut.xamp.xchain.x3.cbase pulse(0 1m 4600p 0.5p 0.5p 0.5p 1)
ik11 0 xdut.xamp.xchain.x3.base pulse(0 1m 5110p 0.5p 0.5p 0.5p 1)

.control
set wr_singlescale
set wr_vecnames
save xdut.xamp.xchain.in2 xdut.xamp.xchain.in3 xdut.xamp.xchain.col1 xdut.xamp.xchain.col2 xdut.xamp.xchain.col3 xdut.xamp.xchain.x1.cbase xdut.xamp.ib2s xdut.xamp.ib2d xdut.xamp.xchain.x2.tail xdut.xamp.xchain.x3.cbase xdut.xamp.xchain.x3.base
foreach enval 1 0
  set state = on
  if $enval = 0
    set state = off
  end
  alterparam en=$enval
  reset

  * kick every node in turn and record each one's ringing
  * A 1 ps step limit is enough because the late windows see a slow tail, not ringing.
  tran 0.5p 5610p 0 1p
  let k01_in2 = v(xdut.xamp.xchain.in2)
  let k02_in3 = v(xdut.xamp.xchain.in3)
  let k03_col1 = v(xdut.xamp.xchain.col1)
  let k04_col2 = v(xdut.xamp.xchain.col2)
  let k05_col3 = v(xdut.xamp.xchain.col3)
  let k06_cbase1 = v(xdut.xamp.xchain.x1.cbase)
  let k07_signal_base2 = v(xdut.xamp.ib2s)
  let k08_dump_base2 = v(xdut.xamp.ib2d)
  let k09_tail2 = v(xdut.xamp.xchain.x2.tail)
  let k10_cbase3 = v(xdut.xamp.xchain.x3.cbase)
  let k11_base3 = v(xdut.xamp.xchain.x3.base)
  wrdata kick_{$state}.dat k01_in2 k02_in3 k03_col1 k04_col2 k05_col3 k06_cbase1 k07_signal_base2 k08_dump_base2 k09_tail2 k10_cbase3 k11_base3
  destroy all
end
.endc
.end
