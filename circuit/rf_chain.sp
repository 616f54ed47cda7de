* rf_chain: three stages with their networks
.subckt rf_chain IN RFOUT VCC VDD VSS EN IB1 IB2 IB2S IB2D IB3

* stage 1 and its line to stage 2
x1 IN col1 feed1 VCC VSS IB1 gain_stage
xload1 col1 feed1 VSS rf_chain_load1
xl1 col1 in2 VSS tline l=54p c=6f

* stage 2 and its line to the output stage
x2 in2 col2 feed2 VCC VSS IB2 IB2S IB2D steer_stage
xload2 col2 feed2 VSS rf_chain_load2
xl2 col2 match2 VSS tline l=45p c=6f
* The series capacitor and the output stage's own DC block make the 0.42 pF of the match.
xcmatch2 match2 in3 cap_cmim w=30u l=30u    ; 1.39 pF
xwmatch2 match2 VSS cparasitic c=3f         ; wire estimate, line to capacitor

* output stage to the pad
x3 in3 out3 col3 feed3 VCC VDD VSS EN IB3 output_core
xpad out3 col3 feed3 RFOUT VSS rf_chain_pad
.ends rf_chain

* stage 1 choke
* With the line and stage 2's DC block it matches the collector to the base at the
* slow_hot centre. It also resonates the collector capacitance, so it is small.
.subckt rf_chain_load1 COL FEED VSS
xchoke COL FEED VSS tline l=74p c=6f
.ends rf_chain_load1

* stage 2 choke
.subckt rf_chain_load2 COL FEED VSS
xchoke COL FEED VSS tline l=179p c=6f
xrq COL FEED VSS rppd w=0.5u l=3.66u        ; 2.03k, keeps stage 2's mu above 1.1 at fast_cold
.ends rf_chain_load2

* output choke, pad line, stub and pad
.subckt rf_chain_pad OUT COL FEED RFOUT VSS
* The choke and the line are tuned for the extracted output_core, whose collector side
* carries about 10 fF more than the wire estimates of its schematic.
xchoke COL FEED VSS tline l=25p c=4f
xline OUT RFOUT VSS tline l=33p c=4f
xstub RFOUT VSS stub l=42p
xpad RFOUT VSS rf_pad
.ends rf_chain_pad
