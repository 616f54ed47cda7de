* gain_stage: npn13G2 cascode
.subckt gain_stage IN COL FEED VCC VSS IB

* input DC block
xcin IN base cap_cmim w=24u l=24u           ; 0.86 pF, 1.2 ohm at 150 GHz
xwbase base VSS cparasitic c=6f             ; wire estimate, DC block to base

* cascode
xq1 mid base VSS VSS npn13G2 Nx=8           ; 8 mA at 27 C, 1.4 mA per emitter at 85 C
xq2 COL cbase mid VSS npn13G2 Nx=8          ; same size
xwmid mid VSS cparasitic c=4f               ; wire estimate, stacked devices
xwcol COL VSS cparasitic c=6f               ; wire estimate, choke and line taps

* hold mid while the stage has no bias
* Without I1 mid would float up to the cascode base and put 1.62 V across xq1 at fast_hot.
* The divider holds it at 0.68 x cbase, and with the stage biased it adds about 0.1 mA.
xrmid cbase mid VSS rhigh w=1u l=3.49u      ; 5.1k
xrmidlow mid VSS VSS rhigh w=1u l=7.58u     ; 10.9k

* bias mirror, 1 to 8
xqref IB refb VSS VSS npn13G2 Nx=1          ; one emitter, same current density as xq1
xrrefb IB refb VSS rppd w=0.5u l=15.4u      ; 8k, 8 x xrb so both base-current drops match
xrb IB base VSS rppd w=1u l=3.6u            ; 1k base feed, far above the base impedance
xcref IB VSS cap_cmim w=10u l=10u           ; 0.15 pF, keeps the reference's RF noise off the base

* cascode base at 0.90 x VCC
* The common-emitter device's collector then stays above its base at slow_cold, where
* both devices' Vbe is highest, with the feed resistor's drop taken at 2.2 V.
xrtop VCC cbase_dc VSS rppd w=2u l=2.1u     ; 0.27k
xrbot cbase_dc VSS VSS rppd w=2u l=18.4u    ; 2.43k, 0.85 mA so the base settles in 50 ps
xrcb cbase_dc cbase VSS rsil w=1u l=1u      ; 16 ohm
* The base impedance sets the stage's gain at slow_hot (6.1 dB available with Rterm at
* 4 - j7 ohm, 4.7 dB at 8 - j10 ohm) and its mu at fast_cold. 0.38 pF with 2 ohm gave
* mu of 1.08, and 0.6 pF with 12 ohm gave 1.08 near 110 GHz.
xccb cbase cbd cap_cmim w=10u l=10u         ; 0.15 pF
xrcd cbd VSS VSS rsil w=4u l=1u             ; 4 ohm damping
xwcb cbase VSS cparasitic c=4f              ; wire estimate

* choke feed, decoupled at its cold end
xcfeed FEED VSS cap_cmim w=26u l=26u        ; 1 pF, 1 ohm at 150 GHz
xrfeed VCC FEED VSS rsil w=12u l=30u        ; 18 ohm to the shared VCC, 0.9 mA per um at 11 mA
.ends gain_stage
