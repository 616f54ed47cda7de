* sparam bench: output match in both states
.param code=0 en=1 ramp=0 iref_on=1
.include benches/fixture.inc
xdut rfout vcc vdd 0 en iref c0 c1 c2 c3 c4 spotnoise

* pad port, and a second port on its own load because .sp needs two
vport1 rfout 0 dc 0 ac 1 portnum 1 z0 50
vport2 dummy 0 dc 0 ac 1 portnum 2 z0 50
rdummy dummy 0 50

.control
set wr_singlescale
set wr_vecnames
let logic_high = @ven[dc]

* reflection at the pad, each state from code 0 up
* The code steps by one between operating points, which keeps each one close to
* the last and lets it converge at every corner.
foreach enval 1 0
  set state = on
  if $enval = 0
    set state = off
  end
  alter ven dc = $enval*$&logic_high
  foreach cc 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let code = $cc
    let bit = code - 2*floor(code/2)
    alter vc0 dc = $&bit*$&logic_high
    let bit = floor(code/2) - 2*floor(code/4)
    alter vc1 dc = $&bit*$&logic_high
    let bit = floor(code/4) - 2*floor(code/8)
    alter vc2 dc = $&bit*$&logic_high
    let bit = floor(code/8) - 2*floor(code/16)
    alter vc3 dc = $&bit*$&logic_high
    let bit = floor(code/16) - 2*floor(code/32)
    alter vc4 dc = $&bit*$&logic_high
    sp lin 41 130e9 170e9
    let s22_re = real(s_1_1)
    let s22_im = imag(s_1_1)
    wrdata s22_{$state}_{$cc}.dat s22_re s22_im
    destroy all
  end
end
.endc
.end
