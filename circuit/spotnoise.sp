* spotnoise: terminated noise source
.subckt spotnoise RFOUT VCC VDD VSS EN IREF C0 C1 C2 C3 C4

* input termination, 10 ohm in rsil at 27 C
xrterm in VSS VSS rsil w=4u l=4.43u
xamp in RFOUT VCC VDD VSS EN IREF C0 C1 C2 C3 C4 amplifier
.ends spotnoise
