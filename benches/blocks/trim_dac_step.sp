* trim_dac: settling of every code step
.include circuit/trim_dac.sp
.csparam edges = 64
.csparam hold = 20n

* Supplies and reference
vcc_source vcc_supply 0 {vdd}
rcc vcc_supply vcc 0.5
vdd_source vdd_supply 0 {vdd_logic}
rdd vdd_supply vdd 10
iref 0 iref 50u
rref iref 0 1meg

* Code sequence 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 31 0, one step every 20 ns with 50 ps edges
vc0 c0_drive 0 pwl(
+ 0 0 20n 0 20.05n {vdd_logic} 40n {vdd_logic} 40.05n 0 60n 0 60.05n {vdd_logic}
+ 80n {vdd_logic} 80.05n 0 100n 0 100.05n {vdd_logic} 120n {vdd_logic} 120.05n 0 140n 0 140.05n {vdd_logic}
+ 160n {vdd_logic} 160.05n 0 180n 0 180.05n {vdd_logic} 200n {vdd_logic} 200.05n 0 220n 0 220.05n {vdd_logic}
+ 240n {vdd_logic} 240.05n 0 260n 0 260.05n {vdd_logic} 280n {vdd_logic} 280.05n 0 300n 0 300.05n {vdd_logic}
+ 320n {vdd_logic} 320.05n 0 340n 0 340.05n {vdd_logic} 360n {vdd_logic} 360.05n 0 380n 0 380.05n {vdd_logic}
+ 400n {vdd_logic} 400.05n 0 420n 0 420.05n {vdd_logic} 440n {vdd_logic} 440.05n 0 460n 0 460.05n {vdd_logic}
+ 480n {vdd_logic} 480.05n 0 500n 0 500.05n {vdd_logic} 520n {vdd_logic} 520.05n 0 540n 0 540.05n {vdd_logic}
+ 560n {vdd_logic} 560.05n 0 580n 0 580.05n {vdd_logic} 600n {vdd_logic} 600.05n 0 620n 0 620.05n {vdd_logic}
+ 640n {vdd_logic} 640.05n 0 660n 0 660.05n {vdd_logic} 680n {vdd_logic} 680.05n 0 700n 0 700.05n {vdd_logic}
+ 720n {vdd_logic} 720.05n 0 740n 0 740.05n {vdd_logic} 760n {vdd_logic} 760.05n 0 780n 0 780.05n {vdd_logic}
+ 800n {vdd_logic} 800.05n 0 820n 0 820.05n {vdd_logic} 840n {vdd_logic} 840.05n 0 860n 0 860.05n {vdd_logic}
+ 880n {vdd_logic} 880.05n 0 900n 0 900.05n {vdd_logic} 920n {vdd_logic} 920.05n 0 940n 0 940.05n {vdd_logic}
+ 960n {vdd_logic} 960.05n 0 980n 0 980.05n {vdd_logic} 1000n {vdd_logic} 1000.05n 0 1020n 0 1020.05n {vdd_logic}
+ 1040n {vdd_logic} 1040.05n 0 1060n 0 1060.05n {vdd_logic} 1080n {vdd_logic} 1080.05n 0 1100n 0 1100.05n {vdd_logic}
+ 1120n {vdd_logic} 1120.05n 0 1140n 0 1140.05n {vdd_logic} 1160n {vdd_logic} 1160.05n 0 1180n 0 1180.05n {vdd_logic}
+ 1200n {vdd_logic} 1200.05n 0 1220n 0 1220.05n {vdd_logic} 1240n {vdd_logic} 1240.05n 0 1260n 0 1260.05n {vdd_logic}
+ 1280n {vdd_logic} 1280.05n 0)
vc1 c1_drive 0 pwl(
+ 0 0 40n 0 40.05n {vdd_logic} 80n {vdd_logic} 80.05n 0 120n 0 120.05n {vdd_logic}
+ 160n {vdd_logic} 160.05n 0 200n 0 200.05n {vdd_logic} 240n {vdd_logic} 240.05n 0 280n 0 280.05n {vdd_logic}
+ 320n {vdd_logic} 320.05n 0 360n 0 360.05n {vdd_logic} 400n {vdd_logic} 400.05n 0 440n 0 440.05n {vdd_logic}
+ 480n {vdd_logic} 480.05n 0 520n 0 520.05n {vdd_logic} 560n {vdd_logic} 560.05n 0 600n 0 600.05n {vdd_logic}
+ 660n {vdd_logic} 660.05n 0 700n 0 700.05n {vdd_logic} 740n {vdd_logic} 740.05n 0 780n 0 780.05n {vdd_logic}
+ 820n {vdd_logic} 820.05n 0 860n 0 860.05n {vdd_logic} 900n {vdd_logic} 900.05n 0 940n 0 940.05n {vdd_logic}
+ 980n {vdd_logic} 980.05n 0 1020n 0 1020.05n {vdd_logic} 1060n {vdd_logic} 1060.05n 0 1100n 0 1100.05n {vdd_logic}
+ 1140n {vdd_logic} 1140.05n 0 1180n 0 1180.05n {vdd_logic} 1220n {vdd_logic} 1220.05n 0 1260n 0 1260.05n {vdd_logic}
+ 1280n {vdd_logic} 1280.05n 0)
vc2 c2_drive 0 pwl(
+ 0 0 80n 0 80.05n {vdd_logic} 160n {vdd_logic} 160.05n 0 240n 0 240.05n {vdd_logic}
+ 320n {vdd_logic} 320.05n 0 400n 0 400.05n {vdd_logic} 480n {vdd_logic} 480.05n 0 560n 0 560.05n {vdd_logic}
+ 700n {vdd_logic} 700.05n 0 780n 0 780.05n {vdd_logic} 860n {vdd_logic} 860.05n 0 940n 0 940.05n {vdd_logic}
+ 1020n {vdd_logic} 1020.05n 0 1100n 0 1100.05n {vdd_logic} 1180n {vdd_logic} 1180.05n 0 1260n 0 1260.05n {vdd_logic}
+ 1280n {vdd_logic} 1280.05n 0)
vc3 c3_drive 0 pwl(
+ 0 0 160n 0 160.05n {vdd_logic} 320n {vdd_logic} 320.05n 0 480n 0 480.05n {vdd_logic}
+ 780n {vdd_logic} 780.05n 0 940n 0 940.05n {vdd_logic} 1100n {vdd_logic} 1100.05n 0 1260n 0 1260.05n {vdd_logic}
+ 1280n {vdd_logic} 1280.05n 0)
vc4 c4_drive 0 pwl(
+ 0 0 320n 0 320.05n {vdd_logic} 940n {vdd_logic} 940.05n 0 1260n 0 1260.05n {vdd_logic}
+ 1280n {vdd_logic} 1280.05n 0)
rc0 c0_drive c0 1k
rc1 c1_drive c1 1k
rc2 c2_drive c2 1k
rc3 c3_drive c3 1k
rc4 c4_drive c4 1k

* DAC into diode-connected mirror references
xdac vcc vdd 0 iref c0 c1 c2 c3 c4 i1 i2 i3 trim_dac
vprobe_i1 i1 load1 0
vprobe_i2 i2 load2 0
vprobe_i3 i3 load3 0
xload1 load1 load1 0 0 npn13G2 Nx=1
xload2 load2 load2 0 0 npn13G2 Nx=1
xload3 load3 load3 0 0 npn13G2 Nx=1

.options method=gear reltol=1e-4 noinit
.control
save i(vprobe_i1) i(vprobe_i2) i(vprobe_i3)
tran 10p 1300n 0 20p

* A step has settled from the last sample outside the band around the value held over
* the last nanosecond before the next step. The band is half the code step for I1 and I2
* and 1 % for the fixed I3. Edges 1 to 62 step one code, 63 and 64 the full scale, which
* is reported against a 1 % band.
foreach index 1 2 3
  set worst = 0
  set worst_edge = 0
  set worst_percent = 0
  set full_scale = 0
  let current = i(vprobe_i$index)
  let start = 0
  let stop = hold
  let tail = (time ge stop - 1n) and (time lt stop)
  let previous = mean(current*tail)/mean(tail)
  let edge = 1
  while edge le edges
    let start = edge*hold
    let stop = start + hold
    let tail = (time ge stop - 1n) and (time lt stop)
    let final = mean(current*tail)/mean(tail)
    let window = (time ge start) and (time lt stop)
    let band = 0.5*abs(final - previous)
    if ($index eq 3) or (edge gt edges - 2)
      let band = 0.01*abs(final)
    end
    let outside = abs(current - final) gt band
    let settle = max(1e9*(vecmax(outside*window*time) - start), 0)
    let outside = abs(current - final) gt 0.01*abs(final)
    let settle_percent = max(1e9*(vecmax(outside*window*time) - start), 0)
    if edge gt edges - 2
      let longest = max($full_scale, settle)
      set full_scale = "$&longest"
    else
      if settle gt $worst
        set worst = "$&settle"
        set worst_edge = "$&edge"
      end
      let longest = max($worst_percent, settle_percent)
      set worst_percent = "$&longest"
    end
    let previous = final
    let edge = edge + 1
  end
  echo "i{$index}_settle_max_ns = $worst"
  echo "i{$index}_settle_worst_edge = $worst_edge"
  echo "i{$index}_settle_1pct_max_ns = $worst_percent"
  echo "i{$index}_full_scale_settle_ns = $full_scale"
end
.endc
.end
