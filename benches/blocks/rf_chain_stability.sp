rf_chain and its stages as two-ports, mu from 1 to 300 GHz

* supplies and ideal bias currents
Vsupply vccs 0 dc {vdd}
Rsupply vccs vcc 0.2
Vlogic vdd 0 dc {vdd_logic}
Venable en 0 dc {vdd_logic*en}
I1 vcc ib1 {1.2m*shaped}
I2 vcc ib2 {1.0m*shaped}
I3 vcc ib3 {1.5333m*ptat}
Is vcc ibs {0.38333m*ptat*alpha}
Id vcc ibd {0.38333m*ptat*(1-alpha)}
I1b vcc jb1 {1.2m*shaped}
I2b vcc jb2 {1.0m*shaped}
I3b vcc jb3 {1.5333m*ptat}
Isb vcc jbs {0.38333m*ptat*alpha}
Idb vcc jbd {0.38333m*ptat*(1-alpha)}

* amplifier, port 1 in place of Rterm
xchain ain rfout vcc vdd 0 en ib1 ib2 ib3 ibs ibd rf_chain
Vport1 ain 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* stage 1 with Rterm across its input
xrterm s1in 0 0 rsil w=4u l=4.43u
xs1 s1in s1col s1feed vcc 0 jb1 gain_stage
xload1 s1col s1feed 0 rf_chain_load1
Cblock4 s1col p4 1n
Vport3 s1in 0 dc 0 ac 1 portnum 3 z0 50
Vport4 p4 0 dc 0 ac 1 portnum 4 z0 50

* stage 2
xs2 s2in s2col s2feed vcc 0 jb2 gain_stage
xload2 s2col s2feed 0 rf_chain_load2
Cblock6 s2col p6 1n
Vport5 s2in 0 dc 0 ac 1 portnum 5 z0 50
Vport6 p6 0 dc 0 ac 1 portnum 6 z0 50

* output stage to the pad
xs3 s3in s3out s3col s3feed vcc vdd 0 en jb3 jbs jbd output_core
xpad s3out s3col s3feed s3pad 0 rf_chain_pad
Vport7 s3in 0 dc 0 ac 1 portnum 7 z0 50
Vport8 s3pad 0 dc 0 ac 1 portnum 8 z0 50

.include circuit/tline.sp
.include circuit/stub.sp
.include circuit/rf_pad.sp
.include circuit/gain_stage.sp
.include circuit/output_core.sp
.include circuit/rf_chain.sp

.control
* write each two-port's mu, one file a two-port
echo "rf_chain_stability: sweep"
set wr_singlescale
set wr_vecnames
sp lin 300 1e9 300e9
set names = ( chain stage1 stage2 core )
set inputs = ( 1 3 5 7 )
set outputs = ( 2 4 6 8 )
let k = 1
while k le 4
  set name = $names[$&k]
  set p = $inputs[$&k]
  set q = $outputs[$&k]
  let delta = s_{$p}_{$p} * s_{$q}_{$q} - s_{$p}_{$q} * s_{$q}_{$p}
  let re_term = real(s_{$q}_{$q}) - real(delta) * real(s_{$p}_{$p}) - imag(delta) * imag(s_{$p}_{$p})
  let im_term = imag(s_{$q}_{$q}) - imag(delta) * real(s_{$p}_{$p}) + real(delta) * imag(s_{$p}_{$p})
  let mu = (1 - mag(s_{$p}_{$p})^2) / (sqrt(re_term^2 + im_term^2) + mag(s_{$p}_{$q} * s_{$q}_{$p}))
  let mu_{$name}_min = vecmin(mu)
  print mu_{$name}_min
  wrdata mu_{$name}.dat mu
  let k = k + 1
end
.endc
.end
