* trim bench: ENR against code
.param code=0 en=1 ramp=0 iref_on=1
.include benches/fixture.inc
xdut rfout vcc vdd 0 en iref c0 c1 c2 c3 c4 spotnoise
rload rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
let logic_high = @ven[dc]

* noise into the load, each state from code 0 up
* The code steps by one between operating points, which keeps each one close to
* the last and lets it converge at every corner.
foreach enval 1 0
  set state = hot
  if $enval = 0
    set state = cold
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
    noise v(rfout) vvcc lin 41 130e9 170e9
    setplot noise1
    wrdata trim_{$state}_{$cc}.dat onoise_spectrum
    destroy all
  end
end
.endc
.end
