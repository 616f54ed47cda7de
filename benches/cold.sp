* cold bench: off-state noise temperature
.param code=31 en=0 ramp=0 iref_on=1
.include benches/fixture.inc
xdut rfout vcc vdd 0 en iref c0 c1 c2 c3 c4 spotnoise
rload rfout 0 50 noisy=0
.include benches/nodeset.inc

.control
set wr_singlescale
set wr_vecnames
op
noise v(rfout) vvcc lin 41 130e9 170e9
setplot noise1
wrdata cold.dat onoise_spectrum
.endc
.end
