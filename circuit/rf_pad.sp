* rf_pad: GSG pad model
* 25 fF to ground with series R for Q = 20 at 150 GHz. Ideal C and R, because the
* kit's bond pad model is not characterised at D band.
.subckt rf_pad P VSS c=25f
C1 P mid {c}
R1 mid VSS {1/(2*3.14159265*150e9*c*20)}
.ends rf_pad
