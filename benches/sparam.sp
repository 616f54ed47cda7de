* sparam bench: output match in both states
.param code=0 en=1 ramp=0 iref_on=1
.include benches/fixture.inc
xdut rfout vcc vdd 0 en iref c0 c1 c2 c3 c4 spotnoise

* pad port, and a second port on its own load because .sp needs two
vport1 rfout 0 dc 0 ac 1 portnum 1 z0 50
vport2 dummy 0 dc 0 ac 1 portnum 2 z0 50
rdummy dummy 0 50
.include benches/nodeset.inc

.control
set wr_singlescale
set wr_vecnames

* reflection at the pad, each state from code 0 up
* Each point is set by reset, so its operating point starts from the nodeset
* guesses for that code and state.
foreach enval 1 0
  set state = on
  if $enval = 0
    set state = off
  end
  alterparam en=$enval
  foreach cc 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alterparam code=$cc
    reset
    sp lin 41 130e9 170e9
    let s22_re = real(s_1_1)
    let s22_im = imag(s_1_1)
    wrdata s22_{$state}_{$cc}.dat s22_re s22_im
    destroy all
  end
end
.endc
.end
