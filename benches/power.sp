* power bench: supply power after power-up
.param code=31 en=1 ramp=1 iref_on=1
.include benches/fixture.inc
xdut rfout vcc vdd 0 en iref c0 c1 c2 c3 c4 spotnoise
rload rfout 0 50
.include benches/nodeset.inc

* KLU solves this power-up about an eighth faster with the same figures (soa bench at
* tt). It is kept out of the noise benches, where it gives wrong results.
.options klu

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

* power-up, then 18 us for the DAC and the lagged I2 to settle
tran 10n 30u 0 20n

* supply voltages at the pins and currents into the macro
let v_vcc = v(vcc)
let i_vcc = -i(vvcc)
let v_vdd = v(vdd)
let i_vdd = -i(vvdd)
let v_iref = v(iref)
let i_iref = i(viref)
wrdata power.dat v_vcc i_vcc v_vdd i_vdd v_iref i_iref
.endc
.end
