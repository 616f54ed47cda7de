* output_core: switched output stage
.subckt output_core IN OUT COL FEED VCC VDD VSS EN IB

* input DC block
xcin IN base cap_cmim w=20u l=20u           ; 0.6 pF, 1.8 ohm against a 7 ohm base at 150 GHz

* output cascode
xq1 mid base VSS VSS npn13G2 Nx=6           ; 8 mA at 1.33 mA per emitter
xq2 COL cbase mid VSS npn13G2 Nx=6          ; same size, junctions near 50 C at tt

* hold mid while both devices are off
* With no collector current (cold, or before I3 arrives) mid would float up to cbase and
* put 2 V across xq1. The divider holds it at 0.68 x cbase, which keeps each device under 1.6 V.
xrmid cbase mid VSS rhigh w=1u l=3.49u      ; 5.1k
xrmidlow mid VSS VSS rhigh w=1u l=7.58u     ; 10.9k, low enough for mid to settle in 0.2 ns

* bias mirror, 1 to 6
xrin IB ref VSS rppd w=3u l=3.55u           ; 330 ohm, keeps RF on the long IB wire off ref
xcref ref VSS cap_cmim w=45u l=45u          ; 3 pF, also delays turn-on until cbase has settled
xqref ref refb VSS VSS npn13G2 Nx=1         ; one emitter, same current density as xq1
xrb ref base VSS rppd w=1u l=3.6u           ; 1k base feed, far above the base impedance
* xrbref would be 6 x xrb to cancel the base-current drop. It is 4.7k because xq1 runs
* about 5 K warmer than xqref, which alone would put the cascode at 8.3 mA.
xrbref ref refb VSS rppd w=1u l=18u         ; 4.7k

* cascode base
* The divider sets 0.86 x VCC. xccb (to the decoupled FEED) and xcbot set the same ratio
* capacitively, and cbase follows a VCC ramp at once instead of lagging it by a nanosecond.
xrtop VCC cbase VSS rppd w=4u l=7.43u       ; 0.5k, 4 um for the 1.9 mA it carries cold
xrbot cbase VSS VSS rppd w=2u l=33.1u       ; 4.3k, 0.5 mA for a 0.3 ns settling time
xrdamp cbase cbdamp VSS rsil w=8u l=1u      ; 2 ohm damping
xccb cbdamp FEED cap_cmim w=18.2u l=18.2u   ; 0.5 pF, RF ground of the base through FEED
xcbot cbase VSS cap_cmim w=3.6u l=3.6u      ; 20 fF, with the parasitics 65 fF to VSS

* enable filter and inverter
* The RC slows the 50 ps EN edge to about 3 ns, which keeps the inverter's Miller kick
* above VDD under 1 mV.
xrfilter EN enfilter VSS rhigh w=0.5u l=6.7u    ; 20k
xcfilter enfilter VSS cap_cmim w=10u l=10u      ; 0.15 pF
xinvp enb enfilter VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives gates only
xinvn enb enfilter VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives gates only
* The pull-down gives enb a DC path while both inverter devices are still off, as they
* are at the start of an operating point. Without it Newton puts enb volts outside the
* rails, the switches jerk the self-heated cascode and its temperature goes to NaN.
xrpd enb VSS VSS rhigh w=0.5u l=30u         ; 82k, 15 uA from VDD when cold

* cold-state switches
* xsref alone holds the base low: xrb then carries no current, so the base sits at the
* 35 to 65 mV across the switch. A second switch on the base made the cold operating
* point fail in Newton for some mismatch samples and is left out.
xsref ref enb VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u        ; takes I3 at 50 mV
xrlow cbase cbsw VSS rppd w=4u l=11.6u      ; 0.77k, takes cbase to 0.58 x VCC
xscb cbsw enb VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u      ; HV for the 2 V drain, wide for 1.08 V gate drive

* collector load
xcload COL load cap_cmim w=16u l=16u        ; 0.38 pF
xrload load VSS VSS rppd w=5.5u l=1u        ; 59 ohm, reflection behind the attenuator under 0.5

* supply feed
xrfeed VCC FEED VSS rsil w=10u l=7u         ; 5.8 ohm, 46 mV at 8 mA, 10 um for the current
xcfeed FEED VSS cap_cmim w=52u l=52u        ; 4 pF, FEED 27 dB below VCC at 150 GHz

* DC block and attenuator
xcout COL att cap_cmim w=20u l=20u          ; 0.6 pF
xatt att OUT VSS output_core_attenuator
.ends output_core

* pi attenuator, 2.0 dB in 50 ohm
* Kept as its own subcircuit so that a testbench can de-embed it.
.subckt output_core_attenuator A B VSS
xrshunta A VSS VSS rppd w=1u l=1.43u        ; 437 ohm
xrseries A B VSS rppd w=28u l=1u            ; 11.6 ohm
xrshuntb B VSS VSS rppd w=1u l=1.43u        ; 437 ohm
.ends output_core_attenuator
