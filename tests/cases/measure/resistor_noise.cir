Resistor noise at a known temperature into a noiseless 50 ohm load

* Hold the circuit at 290 K and heat the hot resistor with dtemp by 290 K x 10^1.8, so that
* its ENR is exactly 18 dB. Instance temp= is avoided because ngspice-45 then adds TNOM in
* Celsius (27 K by default) to the resistor's noise temperature.
.temp 16.85

* hot source
vhot hot_in 0 dc 0 ac 1
rhot hot_in hot 50 dtemp=18297.763
rload_hot hot 0 50 noisy=0

* cold source at 290 K
vcold cold_in 0 dc 0 ac 1
rcold cold_in cold 50
rload_cold cold 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the band and write each density
noise v(hot) vhot lin 41 130g 170g
setplot noise1
wrdata hot.dat onoise_spectrum
noise v(cold) vcold lin 41 130g 170g
setplot noise3
wrdata cold.dat onoise_spectrum
.endc
.end
