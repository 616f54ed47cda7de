output_core device noise against 4kT Re(Z)

* resistors as used in the block
Ippd 0 nppd dc 0 ac 1
xppd nppd 0 0 rppd w=1u l=3.6u
Isil 0 nsil dc 0 ac 1
xsil nsil 0 0 rsil w=10u l=7u
Ihigh 0 nhigh dc 0 ac 1
xhigh nhigh 0 0 rhigh w=1u l=3.49u

* switches on, at zero drain-source voltage
Vgate g 0 dc {vdd_logic}
Ilvn 0 nlvn dc 0 ac 1
xlvn nlvn g 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
Ilvp 0 nlvp dc 0 ac 1
xlvp nlvp 0 g g sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Ihvn 0 nhvn dc 0 ac 1
xhvn nhvn g 0 0 sg13_hv_nmos w=60u l=0.45u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u

* die temperature probe
Bdie die 0 V=temper
Rdie die 0 1k

.control
op
let kt4 = 4 * 1.380649e-23 * (v(die) + 273.15)

* impedance of each device in the band
ac lin 5 130e9 170e9
let zppd = real(v(nppd))
let zsil = real(v(nsil))
let zhigh = real(v(nhigh))
let zlvn = real(v(nlvn))
let zlvp = real(v(nlvp))
let zhvn = real(v(nhvn))

* noise of each device against 4kT Re(Z)
* A resistor must give exactly 1. A MOS in triode gives 1 or more, with the model's own
* excess factor. A ratio near zero or negative marks a model whose noise cannot be used.
foreach dev ppd sil high lvn lvp hvn
  echo "output_core_noisecheck: $dev"
  noise v(n$dev) I$dev lin 5 130e9 170e9
  setplot previous
  let ratio = onoise_spectrum^2 / (op1.kt4 * ac1.z$dev)
  let noise_ratio_{$dev}_min = vecmin(ratio)
  let noise_ratio_{$dev}_max = vecmax(ratio)
  print noise_ratio_{$dev}_min noise_ratio_{$dev}_max
  setplot ac1
end
.endc
.end
