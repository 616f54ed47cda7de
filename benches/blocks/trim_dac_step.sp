* trim_dac: settling of code steps
.include circuit/trim_dac.sp
.csparam hold = 300n
.csparam edges = 11

* Supplies and reference
vcc_source vcc_supply 0 {vdd}
rcc vcc_supply vcc 0.5
vdd_source vdd_supply 0 {vdd_logic}
rdd vdd_supply vdd 10
bi 0 iref i = 50u*(temper+273.15)/300.15
riref iref 0 1meg

* Code sequence 0 1 2 15 16 15 30 31 30 0 31 0, one step every 300 ns with 100 ps edges
vc0 c0_drive 0 pwl(
+ 0 {vdd_logic*0} 300n {vdd_logic*0} 300.1n {vdd_logic*1} 600n {vdd_logic*1}
+ 600.1n {vdd_logic*0} 900n {vdd_logic*0} 900.1n {vdd_logic*1} 1200n {vdd_logic*1}
+ 1200.1n {vdd_logic*0} 1500n {vdd_logic*0} 1500.1n {vdd_logic*1} 1800n {vdd_logic*1}
+ 1800.1n {vdd_logic*0} 2100n {vdd_logic*0} 2100.1n {vdd_logic*1} 2400n {vdd_logic*1}
+ 2400.1n {vdd_logic*0} 3000n {vdd_logic*0} 3000.1n {vdd_logic*1} 3300n {vdd_logic*1}
+ 3300.1n {vdd_logic*0})
rc0 c0_drive c0 1k
vc1 c1_drive 0 pwl(
+ 0 {vdd_logic*0} 600n {vdd_logic*0} 600.1n {vdd_logic*1} 1200n {vdd_logic*1}
+ 1200.1n {vdd_logic*0} 1500n {vdd_logic*0} 1500.1n {vdd_logic*1} 2700n {vdd_logic*1}
+ 2700.1n {vdd_logic*0} 3000n {vdd_logic*0} 3000.1n {vdd_logic*1} 3300n {vdd_logic*1}
+ 3300.1n {vdd_logic*0})
rc1 c1_drive c1 1k
vc2 c2_drive 0 pwl(
+ 0 {vdd_logic*0} 900n {vdd_logic*0} 900.1n {vdd_logic*1} 1200n {vdd_logic*1}
+ 1200.1n {vdd_logic*0} 1500n {vdd_logic*0} 1500.1n {vdd_logic*1} 2700n {vdd_logic*1}
+ 2700.1n {vdd_logic*0} 3000n {vdd_logic*0} 3000.1n {vdd_logic*1} 3300n {vdd_logic*1}
+ 3300.1n {vdd_logic*0})
rc2 c2_drive c2 1k
vc3 c3_drive 0 pwl(
+ 0 {vdd_logic*0} 900n {vdd_logic*0} 900.1n {vdd_logic*1} 1200n {vdd_logic*1}
+ 1200.1n {vdd_logic*0} 1500n {vdd_logic*0} 1500.1n {vdd_logic*1} 2700n {vdd_logic*1}
+ 2700.1n {vdd_logic*0} 3000n {vdd_logic*0} 3000.1n {vdd_logic*1} 3300n {vdd_logic*1}
+ 3300.1n {vdd_logic*0})
rc3 c3_drive c3 1k
vc4 c4_drive 0 pwl(
+ 0 {vdd_logic*0} 1200n {vdd_logic*0} 1200.1n {vdd_logic*1} 1500n {vdd_logic*1}
+ 1500.1n {vdd_logic*0} 1800n {vdd_logic*0} 1800.1n {vdd_logic*1} 2700n {vdd_logic*1}
+ 2700.1n {vdd_logic*0} 3000n {vdd_logic*0} 3000.1n {vdd_logic*1} 3300n {vdd_logic*1}
+ 3300.1n {vdd_logic*0})
rc4 c4_drive c4 1k

* DAC into its loads
xdac vcc vdd 0 iref c0 c1 c2 c3 c4 i1 i2 i3 is id trim_dac
xload1 i1 i1 0 0 npn13G2 Nx=1
xload2 i2 i2 0 0 npn13G2 Nx=1
xload3 i3 i3 0 0 npn13G2 Nx=1
vsignal is 0 {vdd-0.3}
vdump id 0 {vdd-0.3}

.options method=gear reltol=1e-4 noopiter
.control
tran 0.1n 3600n

* A step has settled from the last sample outside the band around the value held over the last
* 20 ns before the next step. The band is half the step of alpha for single steps, and 1 % of
* alpha for the steps across the range.
let alpha = i(vsignal)/(i(vsignal) + i(vdump))
let total = i(vsignal) + i(vdump)
set worst = 0
set worst_edge = 0
set worst_range = 0
set total_move = 0
set count = 1
let tail = (time ge hold - 20n) and (time lt hold)
let previous = mean(alpha*tail)/mean(tail)
let held = mean(total*tail)/mean(tail)
while $count le edges
  let start = $count*hold
  let stop = start + hold
  let tail = (time ge stop - 20n) and (time lt stop)
  let final = mean(alpha*tail)/mean(tail)
  let window = (time ge start) and (time lt stop)
  let band = 0.5*abs(final - previous)
  if abs(final - previous) gt 0.2
    let band = 0.01*final
  end
  let outside = abs(alpha - final) gt band
  let settle = max(1e9*(vecmax(outside*window*time) - start), 0)
  if abs(final - previous) gt 0.2
    let longest = max($worst_range, settle)
    set worst_range = "$&longest"
  else
    if settle gt $worst
      set worst = "$&settle"
      set worst_edge = $count
    end
  end
  let move = 100*vecmax(abs(total - held)*window)/held
  let largest = max($total_move, move)
  set total_move = "$&largest"
  let previous = final
  let next = $count + 1
  set count = "$&next"
end
echo "step_settle_max_ns = $worst"
echo "step_settle_worst_edge = $worst_edge"
echo "step_range_settle_ns = $worst_range"
echo "step_steer_move_max_pct = $total_move"

* largest voltage across every MOS during the steps
source benches/blocks/trim_dac_devices.ctl
echo "step_lv_max_v = $lv_max"
echo "step_lv_max_device = $lv_device"
echo "step_hv_max_v = $hv_max"
echo "step_hv_max_device = $hv_device"
.endc
.end
