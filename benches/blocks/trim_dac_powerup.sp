* trim_dac: power-up with IREF absent, then IREF
.include circuit/trim_dac.sp

* VCC and VDD ramp in 10 us, IREF arrives at 40 us
vcc_source vcc_supply 0 pwl(0 0 10u {vdd})
rcc vcc_supply vcc 0.5
vdd_source vdd_supply 0 pwl(0 0 10u {vdd_logic})
rdd vdd_supply vdd 10
vgate arrival 0 pwl(0 0 40u 0 41u 1)
bi 0 iref i = 50u*(temper+273.15)/300.15*v(arrival)
riref iref 0 1meg

* Code 31 from the VDD supply
rc0 vdd_supply c0 1k
rc1 vdd_supply c1 1k
rc2 vdd_supply c2 1k
rc3 vdd_supply c3 1k
rc4 vdd_supply c4 1k

* DAC into its loads
xdac vcc vdd 0 iref c0 c1 c2 c3 c4 i1 i2 i3 is id trim_dac
vprobe1 i1 load1 0
vprobe2 i2 load2 0
vprobe3 i3 load3 0
vprobes is loads 0
vprobed id loadd 0
xload1 load1 load1 0 0 npn13G2 Nx=1
xload2 load2 load2 0 0 npn13G2 Nx=1
xload3 load3 load3 0 0 npn13G2 Nx=1
vsignal loads 0 {vdd-0.3}
vdump loadd 0 {vdd-0.3}

.options method=gear reltol=1e-4 noopiter
.control
tran 20n 60u

* outputs while IREF is absent, and the supply current
let off = time ge 20u and time lt 40u
foreach output 1 2 3 s d
  let current = 1e6*vecmax(abs(i(vprobe$output))*off)
  echo "powerup_off_i{$output}_ua = $&current"
end
let supply = 1e6*vecmax(abs(i(vcc_source))*off)
echo "powerup_off_vcc_ua = $&supply"
let final = 1e6*i(vprobe1)[length(time) - 1]
echo "powerup_final_i1_ua = $&final"

* largest voltage across every MOS over the whole run
source benches/blocks/trim_dac_devices.ctl
echo "lv_max_v = $lv_max"
echo "lv_max_device = $lv_device"
echo "hv_max_v = $hv_max"
echo "hv_max_device = $hv_device"
.endc
.end
