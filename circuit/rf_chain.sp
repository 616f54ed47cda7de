* rf_chain: three stages with their networks
.subckt rf_chain IN RFOUT VCC VDD VSS EN IB1 IB2 IB2S IB2D IB3

* stage 1 and its line to stage 2
x1 IN col1 feed1 VCC VSS IB1 gain_stage
xload1 col1 feed1 VSS rf_chain_load1
xl1 col1 in2 VSS tline l=40p c=6f

* stage 2 and its line to the output stage
x2 in2 col2 feed2 VCC VSS IB2 IB2S IB2D steer_stage
xload2 col2 feed2 VSS rf_chain_load2
xl2 col2 in3 VSS tline l=38p c=6f

* output stage to the pad
x3 in3 out3 col3 feed3 VCC VDD VSS EN IB3 output_core
xpad out3 col3 feed3 RFOUT VSS rf_chain_pad
.ends rf_chain

* stage 1 choke
* The shunt resistor lowers the network's Q, so ENR stays within 2.2 dB over
* the band at the trimmed level, for about 0.2 dB less at 150 GHz.
.subckt rf_chain_load1 COL FEED VSS
xchoke COL FEED VSS tline l=342p c=6f
xrq COL FEED VSS rppd w=1u l=6.6u           ; 1.78k
.ends rf_chain_load1

* stage 2 choke
.subckt rf_chain_load2 COL FEED VSS
xchoke COL FEED VSS tline l=202p c=6f
xrq COL FEED VSS rppd w=0.5u l=3.66u        ; 2.03k
.ends rf_chain_load2

* output choke, pad line, stub and pad
.subckt rf_chain_pad OUT COL FEED RFOUT VSS
xchoke COL FEED VSS tline l=29p c=4f
xline OUT RFOUT VSS tline l=20p c=4f
xstub RFOUT VSS stub l=42p
xpad RFOUT VSS rf_pad
.ends rf_chain_pad
