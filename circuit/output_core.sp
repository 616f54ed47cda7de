* output_core: steered, switched output stage
.subckt output_core IN OUT COL FEED VCC VDD VSS EN IB IBS IBD

* input DC block
xcin IN base cap_cmim w=20u l=20u           ; 0.6 pF, 1.8 ohm against a 7 ohm base at 150 GHz

* common-emitter device, whole
xq1 tail base VSS VSS npn13G2 Nx=6          ; 8 mA at 27 C, 1.6 mA per emitter at 85 C

* hold the tail while nothing conducts
* Before I3 arrives, and in the cold state, the tail would float up to the cascode bases
* and put the feed across the dump cascodes. The divider holds it near 0.45 x FEED.
xrhold FEED tail VSS rhigh w=0.5u l=4.4u    ; 12k
xrholdlow tail VSS VSS rhigh w=0.5u l=3.7u  ; 10k

* bias mirror, 1 to 6
xrin IB ref VSS rppd w=3u l=3.55u           ; 330 ohm, keeps RF on the long IB wire off ref
xcref ref VSS cap_cmim w=45u l=45u          ; 3 pF, also slows turn-on behind the cascode bases
xqref ref refb VSS VSS npn13G2 Nx=1         ; one emitter, same current density as xq1
xrb ref base VSS rppd w=1u l=3.6u           ; 1k base feed, far above the base impedance
* xrbref would be 6 x xrb to cancel the base-current drop. It is 4.7k because xq1 runs
* about 5 K warmer than xqref.
xrbref ref refb VSS rppd w=1u l=18u         ; 4.7k

* signal cascode, six separate devices to COL
* Separate instances draw their own area mismatch, so the split averages it. Two emitters
* each halve re and rb, which set how far the RF split at 150 GHz strays from alpha.
* Three emitters lost more to the tail's capacitance than they gained.
xqs1 COL IBS tail VSS npn13G2 Nx=2          ; 0.8 mA per emitter at alpha 0.97, 85 C
xqs2 COL IBS tail VSS npn13G2 Nx=2
xqs3 COL IBS tail VSS npn13G2 Nx=2
xqs4 COL IBS tail VSS npn13G2 Nx=2
xqs5 COL IBS tail VSS npn13G2 Nx=2
xqs6 COL IBS tail VSS npn13G2 Nx=2

* dump cascode, five separate devices to the decoupled feed
xqd1 FEED IBD tail VSS npn13G2 Nx=2         ; 0.85 mA per emitter at alpha 0.1, 85 C
xqd2 FEED IBD tail VSS npn13G2 Nx=2
xqd3 FEED IBD tail VSS npn13G2 Nx=2
xqd4 FEED IBD tail VSS npn13G2 Nx=2
xqd5 FEED IBD tail VSS npn13G2 Nx=2

* replicas, one for each cascode device
* Each replica runs at 1/24 of its cascode's current, so its emitter resistor is 24 times
* the cascode's own 14.3 ohm and the two drops match.
xrs1 IBS IBS es1 VSS npn13G2 Nx=2
xrs2 IBS IBS es2 VSS npn13G2 Nx=2
xrs3 IBS IBS es3 VSS npn13G2 Nx=2
xrs4 IBS IBS es4 VSS npn13G2 Nx=2
xrs5 IBS IBS es5 VSS npn13G2 Nx=2
xrs6 IBS IBS es6 VSS npn13G2 Nx=2
xres1 es1 rep VSS rppd w=1u l=1u           ; 0.34k
xres2 es2 rep VSS rppd w=1u l=1u
xres3 es3 rep VSS rppd w=1u l=1u
xres4 es4 rep VSS rppd w=1u l=1u
xres5 es5 rep VSS rppd w=1u l=1u
xres6 es6 rep VSS rppd w=1u l=1u
xrd1 IBD IBD ed1 VSS npn13G2 Nx=2
xrd2 IBD IBD ed2 VSS npn13G2 Nx=2
xrd3 IBD IBD ed3 VSS npn13G2 Nx=2
xrd4 IBD IBD ed4 VSS npn13G2 Nx=2
xrd5 IBD IBD ed5 VSS npn13G2 Nx=2
xred1 ed1 rep VSS rppd w=1u l=1u
xred2 ed2 rep VSS rppd w=1u l=1u
xred3 ed3 rep VSS rppd w=1u l=1u
xred4 ed4 rep VSS rppd w=1u l=1u
xred5 ed5 rep VSS rppd w=1u l=1u

* replica emitters a diode and a resistor above VSS
* The tail sits near the diode's Vbe plus the resistor's drop, so it tracks the
* common-emitter device's Vbe and keeps its base-collector junction reverse-biased.
xrrep rep repd VSS rppd w=1u l=2.1u         ; 0.64k
xqrep repd repd VSS VSS npn13G2 Nx=2
xcrep rep VSS cap_cmim w=10u l=10u          ; 0.15 pF, holds rep for RF

* cascode bases, RF ground
xccs IBS cbs cap_cmim w=28u l=28u           ; 1.2 pF, 0.3 dB more ENR than 0.3 pF
xrcs cbs VSS VSS rsil w=16u l=1u            ; 1 ohm damping
xccd IBD cbd cap_cmim w=28u l=28u           ; 1.2 pF
xrcd cbd VSS VSS rsil w=16u l=1u            ; 1 ohm damping

* damped bulk capacitors on the cascode bases
* Behind its replicas a base settles over nanoseconds (the dump base at code 31 carries
* 2 uA a replica). Each resistor lets its capacitor take half of a kick's charge within
* about 25 ps, and keeps it out of the 150 GHz decoupling.
xcsb IBS sbs cap_cmim w=28u l=28u           ; 1.2 pF
xrsb sbs VSS VSS rsil w=1u l=4.6u           ; 40 ohm
xcdb IBD sbd cap_cmim w=28u l=28u           ; 1.2 pF
xrdb sbd VSS VSS rsil w=1u l=4.6u           ; 40 ohm

* enable filter and inverter
* The RC slows the 50 ps EN edge to about 3 ns, which keeps the inverter's Miller kick
* above VDD under 1 mV.
xrfilter EN enfilter VSS rhigh w=0.5u l=6.7u    ; 20k
xcfilter enfilter VSS cap_cmim w=10u l=10u      ; 0.15 pF
xinvp enb enfilter VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives gates only
xinvn enb enfilter VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives gates only
* The pull-down gives enb a DC path while both inverter devices are still off, as they
* are at the start of an operating point.
xrpd enb VSS VSS rhigh w=0.5u l=30u         ; 82k, 15 uA from VDD when cold

* cold-state switch
* xsref holds the mirror reference low, so xrb carries no current and the base sits at
* the 35 to 65 mV across the switch.
xsref ref enb VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u        ; takes I3 at 50 mV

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

* pi attenuator, 1.1 dB in 50 ohm
* Kept as its own subcircuit so that a testbench can de-embed it. At 2 dB |S22| had 4.5 dB
* of margin; 1.1 dB keeps 2 dB of it and gives 0.7 dB more ENR at every corner.
.subckt output_core_attenuator A B VSS
xrshunta A VSS VSS rppd w=1u l=2.9u         ; 0.82k
xrseries A B VSS rppd w=50u l=1u            ; 6.5 ohm
xrshuntb B VSS VSS rppd w=1u l=2.9u         ; 0.82k
.ends output_core_attenuator
