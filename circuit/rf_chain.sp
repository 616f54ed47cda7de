* rf_chain: three stages with their networks
.subckt rf_chain IN RFOUT VCC VDD VSS EN IB1 IB2 IB3

* stage 1
x1 IN col1 feed1 VCC VSS IB1 gain_stage
* The choke's shunt resistor lowers the network's Q, so ENR stays within
* 2.2 dB over the band at the trimmed current, for about 0.2 dB at 150 GHz.
xch1 col1 feed1 VSS tline l=546p c=6f
xrq1 col1 feed1 VSS rppd w=1u l=4.34u       ; 1.2k
xl1 col1 in2 VSS tline l=69p c=6f

* stage 2
x2 in2 col2 feed2 VCC VSS IB2 gain_stage
xch2 col2 feed2 VSS tline l=255p c=6f
xrq2 col2 feed2 VSS rppd w=0.5u l=2.95u     ; 1.66k
xl2 col2 in3 VSS tline l=52p c=6f

* output stage, pad line, stub and pad
x3 in3 out3 col3 feed3 VCC VDD VSS EN IB3 output_core
xch3 col3 feed3 VSS tline l=30p c=4f
xl3 out3 RFOUT VSS tline l=20p c=4f
xstub RFOUT VSS stub l=42p
xpad RFOUT VSS rf_pad
.ends rf_chain
