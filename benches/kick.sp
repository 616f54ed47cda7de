* kick bench: 1 ps current pulses into inner nodes
.param code=31 en=1 ramp=0 iref_on=1
.include benches/fixture.inc
xdut rfout vcc vdd 0 en iref c0 c1 c2 c3 c4 spotnoise
rload rfout 0 50

* one pulse source per node, idle until the loop below gives it 1 mA for 1 ps
ik1 0 xdut.xamp.xchain.in2 pulse(0 0 10p 0.5p 0.5p 0.5p 1)
ik2 0 xdut.xamp.xchain.in3 pulse(0 0 10p 0.5p 0.5p 0.5p 1)
ik3 0 xdut.xamp.xchain.col1 pulse(0 0 10p 0.5p 0.5p 0.5p 1)
ik4 0 xdut.xamp.xchain.col2 pulse(0 0 10p 0.5p 0.5p 0.5p 1)
ik5 0 xdut.xamp.xchain.col3 pulse(0 0 10p 0.5p 0.5p 0.5p 1)
ik6 0 xdut.xamp.xchain.x1.cbase pulse(0 0 10p 0.5p 0.5p 0.5p 1)
ik7 0 xdut.xamp.ib2s pulse(0 0 10p 0.5p 0.5p 0.5p 1)
ik8 0 xdut.xamp.ib2d pulse(0 0 10p 0.5p 0.5p 0.5p 1)
ik9 0 xdut.xamp.xchain.x2.tail pulse(0 0 10p 0.5p 0.5p 0.5p 1)
ik10 0 xdut.xamp.xchain.x3.cbase pulse(0 0 10p 0.5p 0.5p 0.5p 1)
ik11 0 xdut.xamp.xchain.x3.base pulse(0 0 10p 0.5p 0.5p 0.5p 1)

.control
set wr_singlescale
set wr_vecnames
set nodes = ( in2 in3 col1 col2 col3 cbase1 signal_base2 dump_base2 tail2 cbase3 base3 )
set probes = ( xdut.xamp.xchain.in2 xdut.xamp.xchain.in3 xdut.xamp.xchain.col1 xdut.xamp.xchain.col2 xdut.xamp.xchain.col3 xdut.xamp.xchain.x1.cbase xdut.xamp.ib2s xdut.xamp.ib2d xdut.xamp.xchain.x2.tail xdut.xamp.xchain.x3.cbase xdut.xamp.xchain.x3.base )
set sources = ( ik1 ik2 ik3 ik4 ik5 ik6 ik7 ik8 ik9 ik10 ik11 )
save $probes
foreach enval 1 0
  set state = on
  if $enval = 0
    set state = off
  end

  alter venable dc = $enval

  let k = 1
  while k le 11
    set node = $nodes[$&k]
    set probe = $probes[$&k]
    set source = $sources[$&k]
    set kickval = $&k

    * kick one node and record its ringing
    * Arm the source with alter, which keeps the parsed circuit. A 1 ps step limit is
    * enough because the late window sees a slow tail, not ringing.
    alter @{$source}[pulse] = [ 0 1m 10p 0.5p 0.5p 0.5p 1 ]
    tran 0.5p 510p 0 1p
    alter @{$source}[pulse] = [ 0 0 10p 0.5p 0.5p 0.5p 1 ]
    let v = v($probe)
    wrdata kick_{$state}_{$node}.dat v
    destroy all
    let k = $kickval + 1
  end
end
.endc
.end
