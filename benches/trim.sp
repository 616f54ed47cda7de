* trim bench: ENR against code
.param code=0 en=1 ramp=0 iref_on=1
.include benches/fixture.inc
xdut rfout vcc vdd 0 en iref c0 c1 c2 c3 c4 spotnoise
rload rfout 0 50 noisy=0
.include benches/nodeset.inc

.control
set wr_singlescale
set wr_vecnames

* lowest density at the pad for ENR of 17.75 dB, T = 290 K (1 + 10^1.775)
let target_density = sqrt(1.380649e-23*50*290*(1 + 10^1.775))
set trimmed = -1

* hot noise at 150 GHz at every code, from code 0 up
* Each code is set by reset, so its operating point starts from the nodeset guesses
* for that code. The first code that reaches the target is the trimmed code.
foreach cc 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$cc
  reset
  noise v(rfout) vvcc lin 1 150e9 150e9
  setplot noise1
  wrdata trim_hot_{$cc}.dat onoise_spectrum
  if $trimmed < 0
    if onoise_spectrum ge const.target_density
      set trimmed = $cc
    end
  end
  setplot const
  destroy all
end
if $trimmed < 0
  set trimmed = 31
end

* band at the trimmed code in both states
alterparam code=$trimmed
foreach enval 1 0
  set state = hot
  if $enval = 0
    set state = cold
  end
  alterparam en=$enval
  reset
  noise v(rfout) vvcc lin 41 130e9 170e9
  setplot noise1
  wrdata trim_band_{$state}_{$trimmed}.dat onoise_spectrum
  setplot const
  destroy all
end
.endc
.end
