* stub: lumped shorted stub model
* A shorted stub to VSS as series L with series R for Q = 15 at 150 GHz, and the
* capacitance of its open end. Ideal L, R and C, because the kit has no line model.
.subckt stub A VSS l=80p c=4f
L1 A mid {l}
R1 mid VSS {2*3.14159265*150e9*l/15}
C1 A VSS {c}
.ends stub
