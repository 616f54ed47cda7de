* rf_chain: three stages with their networks
.subckt rf_chain IN RFOUT VCC VDD VSS EN IB1 IB2 IB3 IBS IBD

* stage 1 and its line to stage 2
* The networks were tuned together on the extracted output_core for the most ENR at 150 GHz
* at slow_hot, with the band edges held within 2.2 dB of 150 GHz at the corners that trim
* and 2.75 dB at the slow ones, and |S22| under -9 dB.
x1 IN col1 feed1 VCC VSS IB1 gain_stage
xload1 col1 feed1 VSS rf_chain_load1
xl1 col1 match1 VSS tline l=38p c=6f
* The series capacitor and stage 2's own DC block make the 0.35 pF of the match.
xcmatch1 match1 in2 cap_cmim w=20u l=20u    ; 0.6 pF
xwmatch1 match1 VSS cparasitic c=3f         ; wire estimate, line to capacitor

* stage 2 and its line to the output stage
x2 in2 col2 feed2 VCC VSS IB2 gain_stage
xload2 col2 feed2 VSS rf_chain_load2
xl2 col2 match2 VSS tline l=45p c=6f
* The series capacitor and the output stage's own DC block make the 0.38 pF of the match.
xcmatch2 match2 in3 cap_cmim w=26u l=26u    ; 1.0 pF
xwmatch2 match2 VSS cparasitic c=3f         ; wire estimate, line to capacitor

* output stage to the pad
x3 in3 out3 col3 feed3 VCC VDD VSS EN IB3 IBS IBD output_core
xpad out3 col3 feed3 RFOUT VSS rf_chain_pad
.ends rf_chain

* stage 1 choke
* With the line and the match capacitors it matches the collector to stage 2's base at
* the slow_hot centre. It also resonates the collector capacitance, so it is small.
.subckt rf_chain_load1 COL FEED VSS
xchoke COL FEED VSS tline l=103p c=6f
.ends rf_chain_load1

* stage 2 choke
.subckt rf_chain_load2 COL FEED VSS
xchoke COL FEED VSS tline l=114p c=6f
xrq COL FEED VSS rppd w=0.5u l=2.2u         ; 1.3k, keeps stage 2's mu above 1.1 at fast_cold for 0.1 dB of ENR
.ends rf_chain_load2

* output choke, pad line, stub and pad
.subckt rf_chain_pad OUT COL FEED RFOUT VSS
* The choke, line and stub are tuned on the extracted output_core, whose collector carries
* six cascodes and about 18 fF of wiring, for |S22| near -12.5 dB behind the 1.1 dB attenuator.
xchoke COL FEED VSS tline l=16p c=4f
xline OUT RFOUT VSS tline l=43p c=4f
xstub RFOUT VSS stub l=70p
xpad RFOUT VSS rf_pad
.ends rf_chain_pad
