* stability bench: mu of the amplifier and of each stage
.param code=31 en=1 ramp=0 iref_on=1 group=1
.include benches/fixture.inc

* The DACs and stages here have no nodeset guesses, so the operating point starts
* with gmin stepping, as plain Newton fails on the decoder.
.option noopiter

* amplifier, port 1 in place of Rterm
xamp ain rfout vcc vdd 0 en iref c0 c1 c2 c3 c4 amplifier

* stage copies, biased by their own DAC at the same code
bistage 0 iref2 i = 50u*(temper+273.15)/300.15
riref2 iref2 0 1meg
xdac vcc vdd 0 iref2 c0 c1 c2 c3 c4 ib1 ib2 ib3 ibs ibd trim_dac

* stage 1 with Rterm across its input
xrterm s1in 0 0 rsil w=4u l=4.43u
xs1 s1in s1col s1feed vcc 0 ib1 gain_stage
xload1 s1col s1feed 0 rf_chain_load1
cblk4 s1col p4 1n

* stage 2
xs2 s2in s2col s2feed vcc 0 ib2 gain_stage
xload2 s2col s2feed 0 rf_chain_load2
cblk6 s2col p6 1n

* output stage to the pad
xs3 s3in s3out s3col s3feed vcc vdd 0 en ib3 ibs ibd output_core
xpad s3out s3col s3feed s3pad 0 rf_chain_pad

* ports, four at a time, the others as their 50 ohm
* An analysis with all eight ports takes thirty times as long as two with four each.
.if (group == 1)
vport1 ain 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
vport3 s3in 0 dc 0 ac 1 portnum 3 z0 50
vport4 s3pad 0 dc 0 ac 1 portnum 4 z0 50
rport5 s1in 0 50
rport6 p4 0 50
rport7 s2in 0 50
rport8 p6 0 50
.else
rport1 ain 0 50
rport2 rfout 0 50
rport3 s3in 0 50
rport4 s3pad 0 50
vport5 s1in 0 dc 0 ac 1 portnum 1 z0 50
vport6 p4 0 dc 0 ac 1 portnum 2 z0 50
vport7 s2in 0 dc 0 ac 1 portnum 3 z0 50
vport8 p6 0 dc 0 ac 1 portnum 4 z0 50
.endif

.control
set wr_singlescale
set wr_vecnames

* both states at codes 31 and 0
* The output stage changes most between the code ends, so it is written at both, hot and
* cold. Group 1 holds the amplifier and the output stage, group 2 stages 1 and 2, which
* do not change with the code.
set codes = ( 31 31 0 31 0 )
set states = ( 1 1 1 0 0 )
set groups = ( 1 2 1 1 1 )
let index = 1
while index le 5
  alterparam code=$codes[$&index]
  alterparam en=$states[$&index]
  alterparam group=$groups[$&index]
  reset
  sp lin 300 1e9 300e9

  * name two-ports and select their ports
  set keep = ( 1 1 )
  if index = 1
    set names = ( amp_on core_on )
  end
  if index = 2
    set names = ( stage1 stage2 )
  end
  if index = 3
    set names = ( amp_on_code0 core_on_code0 )
    set keep = ( 0 1 )
  end
  if index = 4
    set names = ( amp_off core_off )
  end
  if index = 5
    set names = ( amp_off_code0 core_off_code0 )
    set keep = ( 0 1 )
  end
  set inputs = ( 1 3 )
  set outputs = ( 2 4 )

  * write each two-port's S-parameters
  let k = 1
  while k le 2
    set name = $names[$&k]
    set p = $inputs[$&k]
    set q = $outputs[$&k]
    if $keep[$&k] = 1
      let s11_re = real(s_{$p}_{$p})
      let s11_im = imag(s_{$p}_{$p})
      let s12_re = real(s_{$p}_{$q})
      let s12_im = imag(s_{$p}_{$q})
      let s21_re = real(s_{$q}_{$p})
      let s21_im = imag(s_{$q}_{$p})
      let s22_re = real(s_{$q}_{$q})
      let s22_im = imag(s_{$q}_{$q})
      wrdata mu_{$name}.dat s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
    end
    let k = k + 1
  end
  destroy all
  let index = index + 1
end
.endc
.end
