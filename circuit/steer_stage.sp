* steer_stage: steered cascode, stage 2
.subckt steer_stage IN COL FEED VCC VSS IB IBS IBD

* input DC block
xcin IN base cap_cmim w=9.4u l=9.4u         ; 0.14 pF, series part of the interstage match
xwbase base VSS cparasitic c=6f             ; wire estimate, DC block to base

* common-emitter device, whole
xq1 tail base VSS VSS npn13G2 Nx=5          ; 5 mA at 27 C, 1.47 mA per emitter at fast_hot
xwtail tail VSS cparasitic c=8f             ; wire estimate, nine cascode emitters on one node

* hold the tail while the stage has no bias
* Without IREF the replicas carry no current, the cascode bases fall and the tail would
* follow, leaving the feed's whole voltage across the dump cascodes. The divider holds the
* tail near 0.45 x VCC, and with the stage biased it adds only about 15 uA to the tail.
xrhold FEED tail VSS rhigh w=0.5u l=4.4u      ; 12k
xrholdlow tail VSS VSS rhigh w=0.5u l=3.7u    ; 10k

* bias mirror, 1 to 5
xqref IB refb VSS VSS npn13G2 Nx=1          ; one emitter, same current density as xq1
xrrefb IB refb VSS rppd w=0.5u l=9.6u       ; 5k, 5 x xrb so both base-current drops match
xrb IB base VSS rppd w=1u l=3.6u            ; 1k base feed, far above the base impedance
xcref IB VSS cap_cmim w=10u l=10u           ; 0.15 pF, keeps the reference's RF noise off the base

* signal cascode, five separate devices
* Separate instances draw their own area mismatch, so the split averages it.
xqs1 COL IBS tail VSS npn13G2 Nx=1          ; 1.42 mA at alpha 0.97, fast_hot
xqs2 COL IBS tail VSS npn13G2 Nx=1
xqs3 COL IBS tail VSS npn13G2 Nx=1
xqs4 COL IBS tail VSS npn13G2 Nx=1
xqs5 COL IBS tail VSS npn13G2 Nx=1
xwcol COL VSS cparasitic c=8f               ; wire estimate, choke and line taps

* dump cascode, four separate devices on the decoupled feed
xqd1 FEED IBD tail VSS npn13G2 Nx=1         ; 1.45 mA at alpha 0.21, fast_hot
xqd2 FEED IBD tail VSS npn13G2 Nx=1
xqd3 FEED IBD tail VSS npn13G2 Nx=1
xqd4 FEED IBD tail VSS npn13G2 Nx=1

* replicas, one for each cascode device
* Each replica runs at 1/25 of its cascode's current, so its emitter resistor is 25 times
* the cascode's own 28 ohm. The drops then match and the split stays IBS to IBD at the top codes.
xrs1 IBS IBS es1 VSS npn13G2 Nx=1           ; same area as xqs1
xrs2 IBS IBS es2 VSS npn13G2 Nx=1
xrs3 IBS IBS es3 VSS npn13G2 Nx=1
xrs4 IBS IBS es4 VSS npn13G2 Nx=1
xrs5 IBS IBS es5 VSS npn13G2 Nx=1
xres1 es1 rep VSS rppd w=0.5u l=1.3u        ; 0.8k, 25 x 28 ohm plus margin for the wcs corner
xres2 es2 rep VSS rppd w=0.5u l=1.3u
xres3 es3 rep VSS rppd w=0.5u l=1.3u
xres4 es4 rep VSS rppd w=0.5u l=1.3u
xres5 es5 rep VSS rppd w=0.5u l=1.3u
xrd1 IBD IBD ed1 VSS npn13G2 Nx=1           ; same area as xqd1
xrd2 IBD IBD ed2 VSS npn13G2 Nx=1
xrd3 IBD IBD ed3 VSS npn13G2 Nx=1
xrd4 IBD IBD ed4 VSS npn13G2 Nx=1
xred1 ed1 rep VSS rppd w=0.5u l=1.3u
xred2 ed2 rep VSS rppd w=0.5u l=1.3u
xred3 ed3 rep VSS rppd w=0.5u l=1.3u
xred4 ed4 rep VSS rppd w=0.5u l=1.3u

* replica emitters a diode and a resistor above VSS
* The resistor's drop rises with the T-squared current and offsets the diode's fall, so
* tail stays near 0.9 V. A higher tail would take IBS above VCC - 0.3 V at slow_cold.
xrrep rep repd VSS rppd w=1u l=4u           ; 1.1k
xqrep repd repd VSS VSS npn13G2 Nx=2        ; two emitters for a lower Vbe at slow_cold
xcrep rep VSS cap_cmim w=10u l=10u          ; 0.15 pF, holds rep for RF

* cascode bases, RF ground
* At 2 - j3.5 ohm the stage has 5.6 dB available at slow_hot, against 3.8 dB at 8 - j7 ohm.
* A larger capacitor takes mu below 1.1 at fast_cold.
xccs IBS cbs cap_cmim w=14u l=14u           ; 0.3 pF
xrcs cbs VSS VSS rsil w=16u l=1u            ; 1 ohm damping, mu of 1.11 at fast_cold
xwbs IBS VSS cparasitic c=4f                ; wire estimate
xccd IBD cbd cap_cmim w=14u l=14u           ; 0.3 pF
xrcd cbd VSS VSS rsil w=16u l=1u            ; 1 ohm damping
xwbd IBD VSS cparasitic c=4f                ; wire estimate

* damped bulk capacitor on the dump base
* At code 31 IBD sits behind about 5.6 kohm of replica bias and settles over about 3 ns.
* The resistor lets this capacitor take a third of a kick's charge within about 15 ps and
* keeps it out of the 150 GHz decoupling.
xcsd IBD snd cap_cmim w=14u l=14u           ; 0.3 pF
xrsd snd VSS VSS rsil w=1u l=10u            ; 78 ohm

* choke feed, decoupled at its cold end
xcfeed FEED VSS cap_cmim w=26u l=26u        ; 1 pF, 1 ohm at 150 GHz
xrfeed VCC FEED VSS rsil w=10u l=35u        ; 25 ohm to the shared VCC, 0.7 mA per um at 7 mA
.ends steer_stage
