* amplifier: RF chain and its bias DAC
.subckt amplifier IN RFOUT VCC VDD VSS EN IREF C0 C1 C2 C3 C4
xchain IN RFOUT VCC VDD VSS EN ib1 ib2 ib3 ibs ibd rf_chain
xdac VCC VDD VSS IREF C0 C1 C2 C3 C4 ib1 ib2 ib3 ibs ibd trim_dac
.ends amplifier
