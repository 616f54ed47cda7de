* tline: lumped line and choke model
* Series L with series R for Q = 15 at 150 GHz, and the line's own and its wire
* capacitance split at both ends. The kit has no line model, so L, R and C are ideal
* here and nowhere else. l in H, c in F.
.subckt tline A B VSS l=60p c=8f
L1 A mid {l}
R1 mid B {2*3.14159265*150e9*l/15}
C1 A VSS {c/2}
C2 B VSS {c/2}
.ends tline
