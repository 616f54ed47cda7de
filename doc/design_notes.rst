Design notes
============

These notes record how spotnoise was sized and each failure met on the way,
with its cause and fix. Every figure names the run that made it and says whether it comes from
the schematic or the extracted output core. Since the output stage was steered, every
whole-circuit bench and the sweep simulate the extracted core.

Steered output stage
--------------------

The trim steers the output stage. Stages 1 and 2 are alike gain stages (``circuit/gain_stage.sp``)
at fixed currents that follow about the square of absolute temperature, and the output core
(``circuit/output_core.sp``) keeps its common-emitter device whole at a fixed PTAT current and
divides that device's collector current between a signal cascode, whose collector goes to the
output choke, and a dump cascode, whose collector goes to the decoupled feed. The cascode bases
are the collectors of diode-connected replicas fed by the DAC's IS and ID, and the replicas share
one emitter node, so the split follows alpha = IS / (IS + ID). Whatever current a cascode passes
carries its full shot noise, so the steered output stage passes alpha squared times the noise of
both stages ahead of it and alpha times its own shot noise. In the second build step the steered
stage had only one stage ahead of it, and its range stopped at 4.4 dB at slow_hot.

.. list-table:: Stage sizes, currents at 27 C (85 C, fast_hot) from the sweep bench
   :header-rows: 1

   * - Stage
     - Devices
     - Current
     - Reason
   * - 1 (gain_stage)
     - Nx = 8 cascode, 1 to 8 mirror from I1 (1.2 mA)
     - 9.9 mA (14.8 mA)
     - 0.25 dB more ENR at slow_hot than at I1 = 1.0 mA, 1.85 mA per emitter at fast_hot
   * - 2 (gain_stage)
     - Nx = 8 cascode, 1 to 8 mirror from I2 (1.0 mA)
     - 8.3 mA (12.3 mA)
     - I2 = 1.1 mA gave only 0.12 dB more at slow_hot for 2 mW
   * - 3 (output_core)
     - Nx = 6 common-emitter device, 1 to 6 mirror from I3 (1.53 mA); six Nx = 2 signal and five
       Nx = 2 dump cascodes; eleven Nx = 2 replicas, each with 0.34 kohm in its emitter
     - 9.0 mA (10.8 mA)
     - 0.39 dB more at slow_hot than at I3 = 1.33 mA, 1.8 mA per emitter at fast_hot

Each replica runs at 1/24 of its cascode's current (IS + ID = 383 uA), so an emitter resistor of
24 times the cascode's own 14.3 ohm gives both the same drop. The replica emitters sit on a
diode and 0.64 kohm above VSS, so the shared emitter node tracks the common-emitter device's Vbe
and stays 38 to 58 mV above its base at every corner, while the signal base stays at or below
1.905 V at slow_cold, 0.3 V under VCC, where the DAC's outputs keep their current. Each base has
1.2 pF with 1 ohm to VSS, and a second 1.2 pF behind 40 ohm (see the kick failure below).

Headroom
~~~~~~~~

The gain stages' cascode bases sit at 0.90 times VCC (0.78 before). Stage 1's common-emitter
device then has its base-collector junction reverse-biased by 0.066 V at slow_cold and by
0.12 V at slow_hot, where it was forward-biased by 0.19 and 0.14 V. The soa bench prints the
largest base-collector voltage of the three common-emitter devices as ``vbc_max_v`` under the
project row ``soa_headroom`` (at most 0 V): -0.038 V at slow_cold and -0.058 V at fast_hot,
both on the output stage (schematic runs of the soa bench). The cascodes of the gain stages
are forward-biased by up to 0.08 V at slow_hot, where the feed resistor drops 0.26 V, which
is far from saturating them.

ENR against alpha
~~~~~~~~~~~~~~~~~

``make sweep`` feeds the chain from ideal currents that follow the DAC's bias law and takes ENR
at 150 GHz against alpha from 0.999 down to 0.087 in steps of 4 %, with the extracted
output_core, and against I1 at alpha 0.97. It also takes the signal cascode's collector voltage
at 150 GHz, whose ratio to its value at alpha 0.999 is the RF share below. The data are in
``doc/sweep.csv``.

.. image:: sweep.png

.. list-table:: Sweep bench, extracted output_core, other blocks schematic (make sweep, commit named in doc/sweep.csv)
   :header-rows: 1

   * - Corner
     - dB an octave, 0.97 to 0.485
     - 0.485 to 0.243
     - 0.243 to 0.121
     - ENR at 0.15 (dB)
     - ENR at 0.97 (dB)
     - floor at alpha 0.001 (K)
   * - tt
     - 5.44
     - 3.79
     - 4.69
     - 7.02
     - 19.66
     - 351
   * - slow_hot
     - 4.44
     - 3.11
     - 3.76
     - 3.91
     - 14.26
     - 381
   * - slow_cold
     - 4.64
     - 3.19
     - 4.14
     - 3.95
     - 14.81
     - 250
   * - fast_cold
     - 5.98
     - 4.56
     - 5.64
     - 8.55
     - 23.16
     - 299
   * - fast_hot
     - 6.05
     - 4.48
     - 5.40
     - 10.03
     - 24.47
     - 483

The floor at alpha 0.001 is near ambient at every corner (1,100 K with stage 2 steered), because
the output stage's own shot noise is steered too. The spread between fast_hot and slow_hot at
alpha 0.97 is 10.2 dB.

.. list-table:: RF share of the signal cascode at 150 GHz, same run
   :header-rows: 1

   * - alpha
     - tt
     - slow_hot
     - fast_cold
   * - 0.97
     - 0.935
     - 0.931
     - 0.947
   * - 0.5
     - 0.494
     - 0.530
     - 0.475
   * - 0.3
     - 0.355
     - 0.393
     - 0.322
   * - 0.15
     - 0.210
     - 0.241
     - 0.177
   * - 0.1
     - 0.144
     - 0.168
     - 0.117

At alpha 0.5 the share is within 10 % of alpha at every corner. At 0.15 it is 18 % (fast_cold)
to 61 % (slow_hot) high, because each cascode's emitter impedance at 150 GHz holds its emitter
resistance and its base impedance divided by beta at that frequency, and neither shrinks with
current. Two-emitter cascodes halve both against one-emitter devices, and at alpha 0.15 they
took the share at slow_hot from 0.31 to 0.24. Three-emitter devices lost more to the shared
node's capacitance than they gained (0.8 dB less ENR at slow_hot at alpha 0.97).

Trim budget
~~~~~~~~~~~

.. list-table:: The trim budget against the sweep (extracted core) and the trim bench
   :header-rows: 1

   * - Row
     - Budget
     - Reached
   * - ENR at code 31, slow_hot and slow_cold
     - 18.25 dB closes the rows
     - 14.26 and 14.81 dB (sweep)
   * - ENR at code 0, fast_cold and fast_hot
     - at most 17.75 dB
     - 9.00 and 10.45 dB (sweep)
   * - range at every corner
     - at least 10.5 dB
     - 10.01 (slow_hot) to 14.16 dB (fast_cold), sweep
   * - step at the steepest corner, every code
     - at most 0.48 dB
     - 0.46 dB by the fit
   * - slope ratio, steepest over shallowest corner
     - at most 1.3
     - 1.41
   * - band edges with 17.75 dB at 150 GHz
     - at least 15.5 dB
     - 16.04 to 16.39 dB at tt and the fast corners; slow_hot and slow_cold do not reach 17.75 dB
   * - power at typical
     - at most 70 mW
     - 77 mW (power bench, tt)

The code law
~~~~~~~~~~~~

``scripts/sweep.py`` fixes alpha at 0.97 at code 31, so the dump cascode keeps 3 % of the
current and its base never floats, and walks down, taking at each code the largest step of
alpha that keeps every corner's ENR step at 0.46 dB. Code 0 lands at alpha 0.154. With the slope
ratio at 1.41 the shallowest corner, slow_hot, gets 10.0 dB of range. A step of 0.48 dB at the
steepest corner would give it 10.4 dB, but the DAC's code-to-code error and the whole circuit's
departure from the sweep (up to 0.03 dB a step) then took fast_cold's largest step to 0.501 dB
on the trim bench. The law is interpolated in log alpha between the sweep's points, so the grid
must be fine: with steps of 10 % near the top, the trim bench found steps of 0.61 dB at code 31
where the sweep predicted 0.47 dB.

The slow corners
~~~~~~~~~~~~~~~~

ENR at code 31 at slow_hot and slow_cold must reach 18.25 dB for the rows there to close. Each
lever was measured before it was kept. The figures are ENR at 150 GHz at alpha 0.97 from
scratch copies of the sweep deck (five-point band, ideal bias), on the schematic unless marked
extracted.

.. list-table:: Levers at the slow corners, ENR at 150 GHz at alpha 0.97 (dB)
   :header-rows: 1

   * - Lever
     - slow_hot
     - fast_hot
     - Kept
   * - steering cascodes Nx = 1 to Nx = 2, base capacitors 0.3 to 1.2 pF (networks as before)
     - +0.67 (14.13 to 14.80)
     - +0.88
     - yes; slow_hot's span from 0.97 to 0.15 rose from 8.7 to 10.6 dB
   * - cascode bases at 0.90 instead of 0.78 times VCC
     - +0.33
     - +0.64
     - yes
   * - networks retuned for the plain stage 2, band held
     - -0.81 against the untuned networks, whose band edge at slow_hot was 0.9 dB lower
     - -2.08
     - yes, for the band
   * - I1 1.0 to 1.2 mA
     - +0.24
     - +0.48
     - yes
   * - I2 1.0 to 1.1 mA
     - +0.12
     - +0.12
     - no, 2 mW for 0.12 dB
   * - I3 1.33 to 1.53 mA
     - +0.39
     - +0.47
     - yes
   * - attenuator 2.0 to 1.1 dB (extracted)
     - +0.72
     - +0.80
     - yes, worst \|S22\| -12.6 dB before, -12.9 dB after the pad line and stub were retuned
   * - code 31 at alpha 0.999 instead of 0.97
     - +0.66
     - +0.48
     - no, the dump cascode's base would float

The drawn core costs about 1 dB at 150 GHz against its schematic at the same networks (tt 19.27
to 18.44 dB, slow_hot 14.02 to 12.87 dB at a 21 pH choke) and moves the peak down, so every
network was tuned again on the extracted core (see the failures below). With every lever kept,
slow_hot reaches 14.26 dB and slow_cold 14.81 dB on the sweep. The best figure of the whole
circuit is given under Trim at the corners. The rows enr_150, enr_band and function at the slow
corners stay open on the pending list with these attempts: closing them needs about 4 dB more
gain at 150 GHz at slow_hot than three stages give.

Failures met while steering the output stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - \|S22\| of -7.7 dB on the drawn core (pad bench)
     - six two-emitter cascodes and 17.6 fF of wiring on COL against a choke tuned for the old core
     - output choke 26 to 16 pH, pad line 33 to 43 pH, stub 42 to 70 pH, tuned on the extracted
       core together with ENR; -12.9 dB worst
   * - ENR on the extracted core about 1 dB under the schematic, band peak lower
     - wiring on the shared emitter node (31.8 fF), the base (12 fF) and COL
     - interstage networks tuned again on the extracted core (choke 1 103 pH, line 38 pH,
       0.6 pF; choke 2 114 pH, 1.0 pF)
   * - kick bench 0.149 at the signal and dump bases (limit 0.1)
     - each base sits behind its replicas' bias resistance (2.2 kohm on the dump side at code
       31) and settled over nanoseconds, which the late window reads as ringing left
     - a second 1.2 pF on each base behind 40 ohm takes half a kick's charge within about
       25 ps; 0.041 at tt on the schematic
   * - trim bench step of 0.61 dB at code 31 (tt), 0.50 at code 28
     - the sweep's grid of 10 % near the top, between which the law interpolates
     - grid of 4 % from 0.97 down
   * - steps up to 0.53 dB at fast_cold
     - the DAC's rounding at 400 unit fingers (code 1 had 6 fingers)
     - 2000 unit fingers, 0.010 dB of rounding
   * - stage 2's mu 1.087 at 87 GHz at fast_cold
     - the plain stage 2 has more gain below the band than the steered one
     - resistor across stage 2's choke 2.03 to 1.3 kohm, 0.1 dB of ENR; mu 1.144
   * - soa bench stopped: no device xqs1 in the whole-circuit run
     - the extracted core keeps the schematic names of xq1, xqref and xqrep only, because the
       cascodes and replicas are interchangeable
     - ``scripts/gen_soa.py`` reads output_core's devices from its extracted netlist, and
       ``make soa-bench`` draws and extracts the core first
   * - trim bench steps from 0.04 to 0.84 dB at tt after a refit
     - the sweep read every point file left in its run folder, so points of earlier grids and
       circuits were fitted together with the new ones and the law came out uneven
     - ``scripts/sweep.py`` deletes the folder's point files before each corner runs; the law was
       refitted and the DAC regenerated from a clean sweep
   * - the shipped model trimmed to code 29 at 17.99 dB, where the transistors give 18.65 dB
       (0.65 dB against 0.5 dB), while the model bench met its row at 0.038 dB at tt
     - the committed parameter set was not remade after the attenuator, pad network, cascode
       base capacitors and code law changed, and the model bench judged only the set it makes
     - row model_committed runs the committed set against the transistors at tt; the set was
       remade with ``make model-parameters``, which stamps its commit; 0.038 dB
   * - a unit test of the model bench read the run folder's parameter set where it had named
       another folder's
     - Icarus looks for an include file in its working folder before the ``-I`` folders, and the
       model was compiled in the run folder
     - ``benches/model.py`` compiles the model in the folder of the set it names; the test stays
   * - signal current of 127 mA in the sweep table
     - a resistor's current read after a noise analysis is not the operating point's
     - the sweep deck runs an operating point first and reads the choke's drop from it

Trim at the corners
~~~~~~~~~~~~~~~~~~~

.. list-table:: Trim bench, extracted output_core, sign-off run on a clean clone at commit 785ee67
   :header-rows: 1

   * - Corner
     - Code
     - ENR at 150 GHz
     - Lowest in band, where
     - Range
     - Steps
     - Y
     - T_cold (cold bench)
     - worst \|S22\| on, off
   * - tt
     - 27
     - 17.79
     - 16.52, 130 GHz
     - 12.15
     - 0.37 to 0.48
     - 17.83
     - 298.0 K
     - -13.23, -14.57
   * - slow_hot
     - 31, not found
     - 14.12
     - 11.10, 170 GHz
     - 10.07
     - 0.30 to 0.43
     - 13.52
     - 354.8 K
     - -12.95, -14.07
   * - slow_cold
     - 31, not found
     - 14.98
     - 14.10, 170 GHz
     - 10.47
     - 0.32 to 0.46
     - 16.23
     - 231.0 K
     - -12.76, -13.84
   * - fast_cold
     - 20
     - 18.19
     - 16.47, 130 GHz
     - 14.01
     - 0.43 to 0.47
     - 19.28
     - 231.6 K
     - -14.14, -15.17
   * - fast_hot
     - 17
     - 17.77
     - 16.20, 130 GHz
     - 13.85
     - 0.42 to 0.46
     - 16.99
     - 356.3 K
     - -13.94, -15.09

The range now meets 10 dB at every corner, 10.07 dB at slow_hot. The slow corners stop at
14.12 and 14.98 dB at code 31, which is the best figure of the steered output stage with every
lever spent (see The slow corners). Mu of every stage is at least 1.130 (stage 1 at fast_cold),
the amplifier's at least 1.152, and the output stage's hot and cold at both code ends at least
1.151. The device limits hold with Vce at most 1.47 V (fast_hot), junctions at 114 C and 1.80 mA
per emitter, and the largest base-collector voltage of a common-emitter device is -0.06 V.

Mismatch
~~~~~~~~

The ten tt samples of the same run trim to 17.70 to 18.15 dB (codes 27 to 31), with ranges of
11.26 to 14.35 dB and steps of 0.33 to 0.50 dB. Sample 6 has one step of 0.5004 dB, 0.0004 dB over
the limit, because the law leaves tt's largest step at 0.48 dB and the units' mismatch adds to
it. ENR at tt's nominal code 27 spreads by 0.61 dB (one sigma, 15.96 to 18.05 dB over the
samples), against 0.82 dB with stage 2 steered and the plan's 0.3 dB. Each stage's current comes
from a mirror with one reference device, and the kit draws 10 % of area for each npn13G2
instance, so each mirror moves its stage's current by about 14 %. Neither the regulation of each
stage against its feed resistor nor mirrors of several separate instances, the two fixes of the
plan, was tried in this build step, and the budget stays open on the pending list.

Bias DAC for the steered output stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``scripts/gen_trim_dac.py`` generates ``circuit/trim_dac.sp`` from the law. I1 (1.2 mA) and I2
(1.0 mA) come from the shaped line, which rises about as the square of absolute temperature. I3
(1.53 mA) and the unit array's reference come from the PTAT line, so IS + ID (383 uA) follows
I3's law and does not move with the code. The array has 2000 unit fingers, so the largest
rounding error of alpha is 0.011 dB. The DAC's codes bench at tt reads alpha within +0.16 dB of
the law at code 0 and within 0.04 dB above code 14, and IS + ID 0.32 to 0.60 % off PTAT at the
temperature ends (``benches/blocks/trim_dac_codes.sp``, scratch runs through
``scripts/spice_run.py``).

I3's output gate is held at VCC by a release switch until a PTAT copy has charged 6.1 pF through
1 Mohm, so I3 reaches the output stage 1.45 to 2.77 us after IS + ID and both cascode bases are
up at the five corners (start-up bench, figure ``startup_i3_lag_us`` under the project row
``dac_startup_i3_order``). The old 1 Mohm and 1 pF lag moved onto I3 gave only 0.2 us of lag at
tt, arrived 0.12 us early at fast_cold, and moved I3 by 2.8 % through the resistor's leakage.

Real-number model
~~~~~~~~~~~~~~~~~

``model/spotnoise_model.sv`` cascades stage 1 and stage 2, each an available gain and noise
temperature, and the output block, described by its transducer gain into 50 ohm and the noise it
delivers there, hot and cold, against alpha on a 41-point geometric grid from 0.12 to 0.99,
interpolated in log alpha. With 16 points the interpolation was up to 0.126 dB off at the top
codes, against 0.027 dB with 41. ``benches/model.py`` takes alpha at each code from a DAC
simulation at the corner, with I3 held at 1.35 V, where the output mirror's input sits (at 0.9 V
I3 read 0.55 % off).

Output core redrawn
~~~~~~~~~~~~~~~~~~~

``layout/output_core.py`` draws the steered core: the common-emitter device with its mirror
reference beside it, the six signal cascodes in a row north of the shared emitter node and the
five dump cascodes mirrored south of it, each replica in line with its own cascode, the signal
collectors climbing to one COL line on TopMetal1, and the load capacitor, DC block and
attenuator in line with it. Each device's size sits in one table at the top of the script. The
core is 23,041 um^2, and its extracted wiring adds 375 fF in all. ``signoff run
signoff/output_core.toml`` ends SIGNOFF PASS: DRC clean, LVS matched (67 devices, 11 ports), and
the block's rows met at every corner.

.. list-table:: Block rows of the drawn core, ``signoff run signoff/output_core.toml``
   :header-rows: 1

   * - Row
     - Limit
     - Worst
   * - pad_s22, worse state, 130 to 170 GHz
     - at most -8 dB
     - -12.94 dB (slow_cold)
   * - att_loss at 150 GHz, 1.1 dB drawn
     - 1.0 to 1.4 dB
     - 1.095 (fast_hot) to 1.275 dB
   * - on_off_ratio at code 31, 130 to 170 GHz
     - at least 32 dB
     - 32.96 dB (slow_hot)

The short attenuator leg (``tests/faults/attenuator_short_leg.patch``) reads 0.93 to 1.08 dB and
is caught at two corners. The on-to-off ratio keeps 0.96 dB of margin at slow_hot. About 2.1 fF
between COL and the shared emitter node lies inside the npn cells themselves, and without it the
ratio would be 36.3 dB (extraction of scratch variants of the layout). A Metal2 shield tied to
IBS over the collectors gained only 0.33 dB and added 5 fF to the shared node, so it was not
kept.

.. list-table:: Extracted wiring capacitance on the RF nets (fF, each net's total)
   :header-rows: 1

   * - IN
     - base
     - tail
     - COL
     - load
     - att
     - OUT
     - IBS
     - IBD
   * - 5.8
     - 12.1
     - 31.8
     - 17.6
     - 8.6
     - 16.4
     - 9.1
     - 43.6
     - 31.2

At the same networks, the extracted core gave 18.44 dB at tt and 12.87 dB at slow_hot at alpha
0.97, against 19.27 and 14.02 dB on the schematic (scratch sweep decks, 21 pH choke). The
networks in ``circuit/rf_chain.sp`` are tuned on the extracted core, so the schematic core is no
longer simulated by any bench.

Crossings
~~~~~~~~~

``make crossings`` ran each block's shortest bench once at the eight crossings of the
specification's ranges (fast and hot at 2.2 V, slow and cold at 2.4 V, fast passives with slow
HBTs and MOS and the reverse, each at -40 and 85 C, and VDD at both ends against VCC at the
other), with the extracted output_core, outside CI (``doc/crossings.csv``, commit 734c9d0,
23.1 minutes on three ngspice processes). All 144 checked figures were met: the DAC's codes
(no backward step, no decoder error, the shaped and PTAT factors within 2 %), every stage's mu
(lowest 1.113, stage 1 with slow passives and fast devices at -40 C), T_cold on the output core's own bench (at most 356 K) and
the output core's \|S22\|. The sweep deck's two ends are recorded:

.. list-table:: ENR at 150 GHz at the law's ends on the sweep deck at the crossings (dB)
   :header-rows: 1

   * - Crossing
     - alpha 0.97
     - alpha 0.152
     - span
   * - fast_hot_low_supply
     - 24.19
     - 10.43
     - 13.75
   * - slow_cold_high_supply
     - 15.08
     - 4.41
     - 10.67
   * - passives_fast_cold (slow HBTs)
     - 13.63
     - 3.60
     - 10.04
   * - passives_fast_hot (slow HBTs)
     - 13.46
     - 3.90
     - 9.56
   * - passives_slow_cold (fast HBTs)
     - 24.59
     - 10.02
     - 14.57
   * - passives_slow_hot (fast HBTs)
     - 26.01
     - 11.52
     - 14.49
   * - vdd_low_vcc_high
     - 19.79
     - 7.44
     - 12.35
   * - vdd_high_vcc_low
     - 19.52
     - 7.42
     - 12.10

The crossings with slow HBTs fall short of the target at the top code, as the slow corners do,
and with fast passives at 85 C the span is 9.56 dB, under the 10 dB of the trim range. Both stay
on the pending list.

CI time
~~~~~~~

The clean-clone ``.ci/run`` of commit 785ee67 (empty HOME, CI=true, 8 cores, ``signoff run -j 4``)
exited 0 and took 59.9 minutes of wall time and 215.4 minutes of CPU, while ``make crossings``
(three ngspice processes), ``make temperature`` and ``make ratio-trim`` ran beside it, so its wall
time is longer than CI alone would take. Each bench's time below is the span of its run folders,
one ngspice thread a run, under that load.

.. list-table:: Minutes of each bench in that run
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - trim
     - 35
     - 108
   * - sparam
     - 5
     - 36
   * - soa
     - 5
     - 24
   * - kick
     - 5
     - 18
   * - model
     - 5
     - 8
   * - stability
     - 5
     - 7
   * - flow
     - 1
     - 5
   * - dac_startup and dac_loop
     - 10
     - 7
   * - cold, power, logic
     - 7
     - under 1

The faults took 186 s. The trim runs at the hot corners step gmin at nearly every code (68
times in the slow_hot run against 2 at tt): the operating-point guesses of ``benches/nodeset.inc``
hold the HBTs' thermal nodes, which Newton needs at 85 C, but the extracted output core keeps
the schematic names of xq1, xqref and xqrep only, so its cascodes and replicas get no thermal
guess. Writing the guesses from the extracted netlist's device names (matched by their nets)
is the next fix, and the reset at every code still re-reads the kit's MOS model cards. The
item ``ci_time`` stays on the pending list until a run alone meets the budget.

Steered stage 2 (second build step)
-----------------------------------

This section and the three after it record the second build step, which steered stage 2 and
was replaced by the steered output stage above. Their figures are that circuit's.

Stage 2 (``circuit/steer_stage.sp``) keeps its common-emitter device whole at a fixed current
and divides that device's collector current between a signal cascode, whose collector goes to
the choke, and a dump cascode, whose collector goes to the stage's decoupled feed. The cascode
bases are the collectors of diode-connected replicas fed by I2S and I2D, and the replicas share
one emitter node, so the split follows I2S / I2D. The signal fraction is called alpha.

.. list-table:: Stage sizes, schematic, currents at 27 C (85 C) from the sweep bench at tt (fast_hot)
   :header-rows: 1

   * - Stage
     - Devices
     - Current
     - Reason
   * - 1 (gain_stage)
     - Nx = 8 cascode, 1 to 8 mirror from I1
     - 8.1 mA (11.9 mA)
     - gain at the slow corners, 1.5 mA per emitter at 85 C
   * - 2 (steer_stage)
     - Nx = 5 common-emitter device, 1 to 5 mirror from I2; five Nx = 1 signal and four Nx = 1
       dump cascodes; nine Nx = 1 replicas, each with 0.8 kohm in its emitter
     - 5.1 mA (7.3 mA)
     - the signal side carries 0.97 of 7.3 mA and the dump side 0.79 at 1.4 to 1.5 mA per emitter
   * - 3 (output_core)
     - Nx = 6 cascode, mirror from I3 unchanged
     - 8.0 mA (10.0 mA)
     - 1.67 mA per emitter and a 113 C junction at fast_hot

Each replica runs at 1/25 of its cascode's current, so an emitter resistor of 25 times the
cascode's own emitter resistance gives both the same drop, and the split then holds at the top
codes (0.972 of the current in the signal side at tt for alpha 0.97, 0.961 at slow_hot). The
replica emitters sit on a diode and 1.1 kohm above VSS, which holds the common-emitter collector
near 0.9 V at every corner and keeps IBS and IBD at or below 1.835 V at slow_cold, where the
DAC's outputs allow 1.9 V.

ENR against alpha (second build step)
-------------------------------------

The sweep bench (``benches/sweep.sp``, ``make sweep``) feeds the chain from ideal currents that
follow the bias law of the DAC (I1 and I2 as the square of absolute temperature, I2S + I2D fixed
at 0.2 mA times the same factor, I3 proportional to absolute temperature). It takes ENR at
150 GHz against alpha, with I1 nominal, and against I1, with alpha at 0.97, at the five corners.
The data are in ``doc/sweep.csv`` and the curves in ``doc/sweep.png``.

.. image:: sweep.png

.. list-table:: Sweep bench, schematic, ENR at 150 GHz (dB), read from ``doc/sweep.csv``
   :header-rows: 1

   * - alpha
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - 0.990
     - 19.78
     - 15.31
     - 15.11
     - 22.20
     - 24.22
   * - 0.886
     - 18.34
     - 13.97
     - 13.95
     - 21.03
     - 22.74
   * - 0.793
     - 17.47
     - 13.40
     - 13.29
     - 20.07
     - 21.70
   * - 0.710
     - 16.84
     - 13.03
     - 12.81
     - 19.28
     - 20.94
   * - 0.635
     - 16.34
     - 12.73
     - 12.41
     - 18.59
     - 20.31
   * - 0.568
     - 15.89
     - 12.46
     - 12.04
     - 17.95
     - 19.75
   * - 0.509
     - 15.48
     - 12.21
     - 11.70
     - 17.34
     - 19.24
   * - 0.455
     - 15.07
     - 11.98
     - 11.37
     - 16.74
     - 18.73
   * - 0.407
     - 14.67
     - 11.74
     - 11.04
     - 16.14
     - 18.23
   * - 0.365
     - 14.27
     - 11.51
     - 10.72
     - 15.53
     - 17.72
   * - 0.326
     - 13.86
     - 11.28
     - 10.39
     - 14.91
     - 17.20
   * - 0.292
     - 13.44
     - 11.04
     - 10.07
     - 14.29
     - 16.66
   * - 0.261
     - 13.02
     - 10.80
     - 9.74
     - 13.65
     - 16.10
   * - 0.234
     - 12.59
     - 10.57
     - 9.41
     - 13.02
     - 15.54
   * - 0.209
     - 12.16
     - 10.33
     - 9.09
     - 12.39
     - 14.96
   * - 0.187
     - 11.72
     - 10.09
     - 8.77
     - 11.77
     - 14.38
   * - 0.168
     - 11.29
     - 9.85
     - 8.46
     - 11.16
     - 13.79
   * - 0.150
     - 10.87
     - 9.61
     - 8.15
     - 10.57
     - 13.21
   * - 0.001 (floor)
     - 6.58
     - 6.70
     - 5.22
     - 5.69
     - 7.55

These sweep data, and the code law fitted to them, were taken before the bias-hold dividers of
stages 1 and 2 and the 1 ohm damping of stage 2's cascode bases. A sweep of the final circuit
(scratch run, not committed) moves ENR at alpha 0.97 by at most 0.1 dB (15.12 dB against 15.09 at
slow_hot, 21.90 against 22.00 at fast_cold) and the predicted range by at most 0.05 dB, so the
committed law and the DAC generated from it were kept with the run that CI made.

The sweep bench simulates the schematic output core, which carries no wire loads now that the
core is drawn. On the crossings' two-point copy of the sweep deck the schematic core reads about
1 dB less ENR than the extracted one (18.10 against 19.12 dB at alpha 0.97 and tt, 13.70 against
14.72 dB at slow_hot; ``make crossings`` runs of 2026-12-21). The law's steps depend on the
shape of ENR against alpha, not its level, and the sweep was not rerun on the extracted core.

The floor is taken with 0.1 % of stage 2's current in the signal cascode, so the pad sees only
the output stage, its load and attenuator, and a nearly idle signal cascode. It reads 5.2 dB
(slow_cold) to 7.6 dB (fast_hot) of ENR. The code-31 spread between fast_cold and slow_hot is
6.9 dB, inside the 11 dB budget, but both slow corners stop near 15 dB at alpha 0.97, and the
range that alpha 0.21 to 0.97 spans is only 4.8 dB at slow_hot and 5.8 dB at slow_cold.

The shallow curves come from stage 2's own shot noise. The noise that the signal cascode passes
on is alpha squared times the upstream noise plus alpha times the shot noise of the whole
common-emitter current. A fit of the first sweep to these two terms gave an upstream term 3.9
times the shot term at fast_cold, about equal at tt, and too small to separate at slow_hot,
where the pad noise follows alpha almost linearly. The steps of the code law can only approach
0.4 dB at every corner once the upstream term is several times the shot term at the slow
corners, which needs more gain ahead of stage 2 than three stages give at slow_hot.

The code law (``circuit/trim_law.csv``) runs from alpha 0.21 to 0.97 in 31 steps, with both ends
fixed by the plan and the steps placed so that the middle of the corners' raw steps is the same
at every code. A raw step of 0.40 to 0.45 dB at every corner would need alpha at code 0 near
1e-4, so that part of the plan is not met.

Gain at the slow corners (second build step)
--------------------------------------------

ENR at alpha 0.97 must reach 18.5 dB at slow_hot on the schematic for the slow corners to trim.
Three attempts were made and recorded, each measured with ``make sweep`` (ideal bias sources that
follow the bias law, schematic).

.. list-table:: ENR at 150 GHz at alpha 0.97 (alpha 0.21), sweep bench, schematic
   :header-rows: 1

   * - Attempt
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - 1: steered stage 2, stage 1 at 8 mA on Nx = 8, networks retuned, attenuator 2.6 dB
     - 17.87 (10.65)
     - 12.92 (8.77)
     - 12.95 (7.47)
     - 20.98 (11.25)
     - 22.90 (13.86)
   * - 2: interstages matched at the slow_hot centre, stage 1's cascode base 0.15 pF with
       4 ohm, attenuator 2.0 dB
     - 18.51 (11.34)
     - 13.92 (9.56)
     - 13.88 (8.31)
     - 21.19 (11.71)
     - 23.05 (14.23)
   * - 3: stage 2's cascode bases 0.3 pF with 2 ohm, the line to the output stage 45 pH
     - 19.55 (12.17)
     - 15.09 (10.34)
     - 14.92 (9.10)
     - 22.00 (12.41)
     - 23.98 (14.98)

Attempt 3 is the design. A two-port analysis of the chain at 150 GHz (scratch S-parameter decks
of each stage with its real neighbours) shows where the gain goes at slow_hot. The transducer
gain from Rterm to the pad was 0.17 dB at slow_hot against 9.06 dB at tt before attempt 2, and
is 3.24 dB after attempt 3 (11.13 dB at tt).

.. list-table:: Available gain at 150 GHz, slow_hot, after attempt 3 (dB)
   :header-rows: 1

   * - Element
     - Gain
     - Its maximum
   * - stage 1 with Rterm
     - 6.14
     - 6.83
   * - interstage 1
     - -1.42
     -
   * - stage 2 at alpha 0.97
     - 3.86
     - 5.55
   * - interstage 2
     - -2.15
     -
   * - output stage with attenuator and pad
     - -2.98
     - -1.54

The stages' maximum gains add up to 10.8 dB at slow_hot, against 3.2 dB through the chain. The
difference is about 3.6 dB of dissipation in Q = 15 inductors and about 4 dB of mismatch, of
which the band's flatness leaves about 1 to 1.5 dB to recover. Current does not help: one
npn13G2 peaks at fT 274 GHz and fmax 293 GHz at 2.1 to 2.3 mA an emitter at slow_hot (357 and
426 GHz at tt), and stage 1 already runs at 1.43 mA an emitter, at 262 and 286 GHz. More
decoupling at the cascode bases is capped by the stages' mu at fast_cold. Each dB of chain gain
gave about 0.7 dB of ENR, so the best that three stages reach at slow_hot is estimated at 16 to
16.5 dB, about 2 dB short of the target and 4 dB short of the budget. The rows that need it
(ENR at 150 GHz, ENR in band, range and function at the slow corners) stay open after these
three attempts. Closing them needs more gain ahead of the steered stage, for example a fourth
stage, which changes the specification's three-stage technique and is not the design team's to
decide.

Trim at the corners (second build step)
---------------------------------------

The whole circuit, with the DAC, was run through every bench at the five corners, and the trim
bench for ten mismatch samples at tt, slow_hot and fast_cold (sign-off run of 2026-12-21 on a
clean clone at commit 57bd028, which simulates the same circuit as commit 9453cc0; output_core
extracted, the other blocks from their schematics). The figures below were read from that run's
table and run folders.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - ENR 150 GHz (dB)
     - Lowest in band (dB)
     - Range (dB)
     - Steps (dB)
     - Y (dB)
   * - tt
     - 26
     - 17.81
     - 15.84
     - 7.07
     - 0.175 to 0.304
     - 17.88
   * - slow_hot
     - not found
     - 14.68 at 31
     - 12.51
     - 4.43
     - 0.096 to 0.292
     - 14.06
   * - slow_cold
     - not found
     - 14.94 at 31
     - 13.10
     - 5.53
     - 0.130 to 0.262
     - 16.18
   * - fast_cold
     - 18
     - 17.91
     - 15.84
     - 9.33
     - 0.215 to 0.347
     - 19.07
   * - fast_hot
     - 13
     - 17.91
     - 16.04
     - 8.76
     - 0.235 to 0.317
     - 17.22

T_cold is at most 349.0 K (slow_hot), \|S22\| at most -10.32 dB on (slow_cold) and -10.32 dB off
(fast_hot), and the amplifier's mu is 1.110 in both states, set at 1 GHz by the stub. Stage 1's
mu is at least 1.145 and stage 2's at least 1.110 (fast_cold, code 31) and 1.113 (code 0). Power at
code 31 at tt is 61.0 mW.

The HBT mirrors and the DAC move ENR at the nominal trimmed code by a sigma of 0.82 dB at tt (code
26, ten samples, 16.23 to 19.09 dB), 1.05 dB at fast_cold (code 18, 16.24 to 19.47 dB) and 0.56 dB
at slow_hot (code 31, 13.42 to 15.52 dB). Nine tt samples trim to 17.81 to 18.01 dB at codes 21 to
30, and sample 10 reaches only 17.41 dB at code 31. The fast_cold samples trim to 17.81 to
18.11 dB at codes 13 to 23, with the largest step up to 0.455 dB (sample 6). No slow_hot sample
trims.

Real-number model (second build step)
-------------------------------------

The model (``model/spotnoise_model.sv``) is the cascade of three blocks at 150 GHz. The code
selects alpha from the DAC's table. Stage 1, with Rterm as its source, and stage 2 are two-ports
described by their available gain and noise temperature, and stage 2's pair is interpolated
against alpha. The output block (output_core with its load, attenuator, choke, pad line, stub
and pad) is described by its transducer gain into 50 ohm and the noise it delivers into 50 ohm
by itself, in each state. The noise temperature behind stage 1 is its gain times the sum of the
termination's temperature and its own noise temperature, stage 2 adds its own noise temperature
to that and multiplies the sum by its gain, and the output block multiplies the result by its
transducer gain and adds its own delivered noise. Because available gain does not depend on a
block's load, each block is simulated with the output impedance of the blocks ahead of it as its
source and needs no load, and the cascade is exact for linear noise up to the couplings that the
blocks do not share (supply, bias lines and the DAC's own noise).

.. list-table:: Model ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``TEMP_C``
     - parameter
     - die temperature in C (default 27.0)
   * - ``en``
     - input
     - 1 hot, 0 cold
   * - ``code[4:0]``
     - input
     - trim code
   * - ``t_hot_k``
     - output, real
     - noise temperature delivered into 50 ohm at 150 GHz at this code, EN high
   * - ``t_cold_k``
     - output, real
     - the same with EN low
   * - ``t_out_k``
     - output, real
     - ``t_hot_k`` or ``t_cold_k`` following ``en``, 0.0 while ``en`` or ``code`` is unknown

The parameters come from the include file ``spotnoise_model_params.svh``, one set for one corner.
The model bench writes a set into its run folder and compiles the model there. The committed set,
``model/spotnoise_model_params.svh``, is the one for tt at 27 C. ``make model-parameters`` remakes
it from the model bench at tt and writes the commit it ran at into its first line. To use another
set, put the folder that holds it ahead of ``model/`` in Icarus's include path. When ``TEMP_C``
differs from the set's own temperature, the termination and the output block's own noise are scaled
with absolute temperature and every gain is held, so a set used away from its corner is an estimate.

.. list-table:: Where each parameter comes from, all at 150 GHz and at the corner being run
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - alpha at each code, and I1, I2, I3 for the stages
     - trim_dac alone, the code swept from 31 down to 0 on its pins, I1, I2 and I3 held at 0.9 V
       and I2S and I2D at VCC - 0.5 V, near the voltages that the stages give them
   * - stage 1 gain and noise temperature
     - gain_stage with its choke and line to stage 2, Rterm as the source, fed with I1, output
       open: output impedance from .ac, open-circuit noise and transfer from .noise
   * - stage 2 gain and noise temperature against alpha
     - steer_stage with its choke, line and match capacitor, from a noiseless copy of stage 1's
       output impedance, fed with I2 and with I2S + I2D split at 13 values of alpha from 0.18
       to 0.99
   * - output block gain and own noise, hot and cold
     - output_core with the output choke, pad line, stub and pad into a noiseless 50 ohm, from a
       noiseless copy of stage 2's output impedance at alpha 0.7, fed with I3, EN high and low

The model bench (``benches/model.py``, a command bench) runs these simulations through the
corner's header and the cell list's netlist, writes the parameter set, runs the model in Icarus
at every code in both states and takes the model's trimmed code with the trim bench's search
(17.75 dB, or code 31 when no code reaches it). It then runs the whole circuit with the trim
bench's fixture at that code. To find the whole circuit's own trimmed code cheaply, it steps
from the model's code, one code and one operating point at a time, until the code below misses
the target and the code found meets it (at most 8 codes). It prints ``enr_model_db``,
``enr_transistor_db``, the absolute ``enr_error_db``, ``code_model``, ``code_transistor`` and the
model's ``t_cold_model_k``, and fails when a simulation fails or a figure cannot be read. At tt it
also runs the model with the committed set, takes that set's trimmed code, runs the whole circuit
there if the search has not, and prints ``code_committed``, ``enr_committed_model_db``,
``enr_committed_transistor_db`` and ``enr_committed_error_db``, which the project's row
model_committed holds to 0.5 dB. Run it with ``make model CORNER=tt``.

.. list-table:: Model bench at the five corners (``signoff sim signoff/spotnoise.toml model --corner C --samples 0``, schematic, 2026-12-21); the ENR figures are at the model's trimmed code, and CPU is the whole bench with two runs sharing the machine
   :header-rows: 1

   * - Corner
     - Code, model
     - Code, transistors
     - ENR 150 GHz, model (dB)
     - ENR 150 GHz, transistors (dB)
     - Error (dB)
     - CPU (s)
   * - tt
     - 25
     - 25
     - 17.787
     - 17.818
     - 0.031
     - 26
   * - slow_hot
     - 31, not found
     - 31, not found
     - 14.924
     - 14.910
     - 0.014
     - 64
   * - slow_cold
     - 31, not found
     - 31, not found
     - 15.122
     - 15.116
     - 0.006
     - 48
   * - fast_cold
     - 17
     - 17
     - 17.767
     - 17.894
     - 0.127
     - 32
   * - fast_hot
     - 12
     - 12
     - 17.921
     - 17.922
     - 0.002
     - 21

model_agreement (at most 0.5 dB) is met at every corner. The largest error, at fast_cold, is
partly the output block's source: a scratch run that characterised the output block from stage
2's output impedance at the trimmed alpha (0.557) read 0.091 dB instead of 0.128 dB (a run before
the DAC's loads became voltage sources, which moved the figure by less than 0.001 dB). The rest is
in the couplings that the blocks do not share. The DAC's sweep takes most of each run. Swept
down from code 31, most codes converge from the code before (8 of the 32 need dynamic gmin
stepping at tt, 22 at slow_hot), while an upward sweep needs it at 26 codes at tt and takes about
three times as long. A finer sweep that ramped the code pins between codes, together or one bit
at a time, lost its operating point at codes 7.55 and 19.6, and a transient staircase of codes
was still 0.06 dB short of the final alpha after 30 ns a code, so the bench keeps one DC point a
code. Diode-connected HBTs as the DAC's loads doubled the sweep's time at slow_hot, because of
their self-heating, and moved the currents by less than 0.1 %, so the loads are voltage sources.

The model's T_cold at the trimmed code is 292.8 K at tt, 344.6 K and 351.5 K at slow_hot and
fast_hot, and 224.4 K and 229.1 K at slow_cold and fast_cold, so its process spread at each end
of the temperature range is 0.09 dB.

The committed tt set (``make model-parameters`` at commit 734c9d0) trims to code 27 at 27 C, at
17.756 dB against the transistors' 17.794 dB (``make model CORNER=tt`` at commit 903726a, extracted
output core). With ``TEMP_C`` at -40 and 85 (``model/spotnoise_model_tb.sv`` in Icarus at commit
903726a) it trims to codes 28 and 27 and reads T_cold of 227.3 K and 348.7 K there, within
0.01 dB of the tt sets that ``make ratio-trim`` characterised at those temperatures (226.9 K and
349.2 K).

The row model_trim (the project's own) holds the transistors at the model's trimmed code to
18 +/- 0.5 dB at tt, fast_cold and fast_hot, where a code reaches the target. The planted fault
``tests/faults/stage1_mirror_ratio.patch`` gives stage 1's mirror reference eight emitters, so
the mirror runs 1 to 1. In a patched copy (model bench, schematic) stage 1's available gain at
tt fell from 8.33 dB to -2.10 dB, the model found no code, and the transistors read 14.75 dB at
code 31 at tt and 14.76 dB at fast_cold, which misses model_trim at both corners. The model still
agreed with them within 0.13 and 0.29 dB, because it was characterised from the same faulty
stage. At fast_hot the same fault left the transistors at 17.57 dB at code 31, inside the
window, with the model 0.37 dB above them (a run before the DAC's loads became voltage
sources).

Note that ``signoff sim`` at slow_hot and slow_cold prints model_trim as missed and exits with 1,
although ``signoff run`` judges that row only at its own corners.

The ratio trim with the typical model's target for the die temperature (``make ratio-trim``,
``scripts/ratio_trim.py``, at commit 734c9d0) finds the same code as the trim to 17.75 dB at tt,
fast_cold and the slow corners, and one code later at fast_hot, where the part's T_cold lies
3.2 K above the model's. The trim procedure (Target for the die temperature) has the table.

CI time (second build step)
---------------------------

The first sign-off run of the steered design, on a clean clone with an empty HOME, took 27.7
minutes of wall time and 204 minutes of CPU on 8 cores, against the project's 100 minutes of CPU.
Every whole-circuit operating point took dynamic gmin stepping, about 1000 iterations and 3 to
5 s, and the trim bench alone (35 runs with 34 operating points each) took about 90 minutes.
Four causes were mended, each checked against the figures it produces:

* Operating points start from nodeset guesses for their code and state (Failures met on the
  way, Operating points started from guesses). A trim run went from 230 to 240 s in that
  sign-off run to 42 to 46 s in signoff sim runs at tt with two samples, with the same figures.
* The stability bench's single analysis with eight ports took thirty times as long as two
  analyses with four ports each (a scratch run of 30 frequencies: 5.1 s against 0.15 s for the
  analysis alone). The ports are now placed four at a time with ``.if`` on a parameter, the
  others closed by their 50 ohm, and the bench at fast_cold went from 195 s to 58 s with every
  figure unchanged.
* The soa bench wrote every time step of 3171 columns for each power-up (884 MB a corner) and
  read them back in 76 s. ngspice now keeps each column's peak, which is all the rows judge, and
  the bench writes 2.5 MB. The table of worst cases then gives the power-up run and column, but
  not the time. Its 3171 ``let`` lines a point took 10 s in the plot of the analysis, whose
  vectors ngspice searches one by one, and 3.4 s in a new plot that reads the analysis's plot by
  name (scratch run of one operating point at slow_cold).
* KLU solves the power-up transients of the soa and power benches about an eighth faster (soa at
  tt, 335 s against 385 s, same figures). It made no difference to the kick bench and is not used
  in the noise benches, where it gives wrong results. With the HV decoder the soa bench's first
  operating point at slow_hot failed with KLU (dynamic gmin, true gmin and source stepping all
  failed, a singular matrix at a switch driver's PMOS) and converged with the default solver,
  with the same figures as before (vce_max_v 1.3308 V), so the soa bench no longer uses KLU. The
  power bench, which runs at tt only, keeps it.

The next sign-off run on a clean clone, with eight runs at a time, took 24.6 minutes of wall time
and 175 minutes of CPU. Its slow_hot trim runs still fell back to gmin stepping (365 s each, see
Operating points started from guesses), and every run took about 1.5 times the CPU it takes
alone (soa at tt 355 s against 206 s, trim at tt 63 s against 45 s). With the output core's nets
guessed in the hot state and ``signoff run -j 4`` in ``make test``, the run of 2026-12-21 on a
clean clone (commit 6e6fe4b, empty HOME) took 27.0 minutes of wall time and 104 minutes of CPU
(102.8 user, 1.2 system), still 4 % over the project's 100 minutes. The time of each bench, from
its run folders' first and last files:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each (s)
     - All (min)
   * - trim, corners and mismatch samples
     - 35
     - 57
     - 33.2
   * - soa
     - 5
     - 270
     - 22.5
   * - kick
     - 5
     - 146
     - 12.2
   * - sparam
     - 5
     - 117
     - 9.8
   * - dac_startup and dac_loop
     - 10
     - 43
     - 7.2
   * - stability
     - 5
     - 49
     - 4.1
   * - flow
     - 1
     - 241
     - 4.0
   * - model
     - 5
     - 44
     - 3.7
   * - power, cold, logic
     - 7
     - 8
     - 0.9

The faults took 98 s of wall time and the output core's own sign-off, the layout and the unit
tests about 1.5 minutes. A second run of the same benches on a clean clone (commit 900d45d, which
changed only documents) took 30.3 minutes of wall time and 116 minutes of CPU, so the machine's
load moves the figure by about a tenth. What remained was ngspice reading the circuit again at
each code (about 1.3 s of the trim bench's 1.7 s a code), the soa bench's four power-ups at a
5 ns step, and the kick bench's 1 ps step over 5.6 ns. The first two were mended as follows, and
the kick bench keeps its step, because a 2 ps limit moved its figures by 1 to 5 %.

Reading the circuit again at each code cost 1.57 s at tt (ten ``reset`` commands in a scratch
deck), and a profile showed half of it in string compares. Each of the kit's MOS instances carries
its own copies of the model cards, which ngspice parses again on every reset, and the DAC's
decoder held 388 of the circuit's 542 devices. The decoder's fifth level (30 AND and OR gates with
output inverters, 214 devices) was replaced by the units' own switches, two on each side of a unit
(see Bias DAC), which adds 60 switches. With that change alone the whole circuit had 388 devices,
a reset took 0.98 s, and the trim bench at tt went from 74 s to 42 s with every figure the same to
the fourth digit (``signoff sim``, code 26, ENR 17.877 dB). The DAC's codes bench at tt gave the
same alpha at every code to within 0.0004, no decoder error and no backward step.

The HV decoder that holds code steps to the LV limit (see Bias DAC) first had a switch driver for
each of the 30 units at a fifth level, 458 devices in the decoder. It was merged with the units'
own switches, so the drivers sit at level 4 and the top bit has one driver of its own: the whole
circuit now has 434 devices, and a reset takes 0.82 s (the same scratch deck, same day). The trim
bench at tt reads code 26 and 17.814 dB with this decoder and the final output core layout.

The soa bench's power-ups are limited to a 10 ns step instead of 5 ns. The limit set the step
through most of each run (4010 points at 5 ns, 2011 at 10 ns and 1013 at 20 ns, tt). With the LV
decoder every corner ran through at 20 ns, and every figure moved by at most 1.5 mV or 0.02 C
from the sign-off run at 5 ns (``signoff sim`` of the soa bench at the five corners, 2026-12-21,
vce_max_v 1.5103 V against 1.5088 V at fast_hot). With the HV decoder the fast_hot power-up
stopped at 20 ns with 'timestep too small' and ran through at 10 ns (vce_max_v 1.5082 V), so the
bench keeps a step of 10 ns.

The sign-off run of 2026-12-21 on a clean clone with the final circuit (commit 9453cc0, empty
HOME, ``.ci/run``) took 20.8 minutes of wall time and 78.6 minutes of CPU (77.5 user, 1.1
system) on 8 cores, within the project's 30 and 100 minutes. The time of each bench, from its run
folders' first and last files (four runs at a time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each (s)
     - All (min)
   * - trim, corners and mismatch samples
     - 35
     - 48.8
     - 28.5
   * - sparam
     - 5
     - 122.3
     - 10.2
   * - soa
     - 5
     - 112.5
     - 9.4
   * - kick
     - 5
     - 85.8
     - 7.1
   * - model
     - 5
     - 75
     - 6.3
   * - stability
     - 5
     - 47.2
     - 3.9
   * - flow
     - 1
     - 187.7
     - 3.1
   * - dac_startup and dac_loop
     - 10
     - 18.5
     - 3
   * - cold, power, logic
     - 7
     - 16
     - 1.8

The faults took 100 s of wall time, and the output core's own sign-off, the layout and the unit
tests about half a minute.

The same circuit took much longer on the machine of the next session. ``.ci/run`` on a clean
clone at commit 57bd028 (documents and two study scripts changed since 9453cc0; empty HOME, 8
cores, 2026-12-21) ended green with every figure the same, but took 38.2 minutes of wall time and
140.8 minutes of CPU (139.4 user, 1.4 system), over the project's 30 and 100 minutes. The
machine's processor is a 2.0 GHz Xeon; the trim bench at tt alone took 72 s of CPU there against
45 s on the machine of the run above (``signoff sim``, the same deck), and in CI the benches
took 1.2 (cold, power, logic) to 3.5 (dac_startup and dac_loop) times as long as in the run above,
the trim bench 1.7 times:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each (s)
     - All (min)
   * - trim, corners and mismatch samples
     - 35
     - 84.0
     - 49.0
   * - soa
     - 5
     - 241.9
     - 20.2
   * - kick
     - 5
     - 173.0
     - 14.4
   * - sparam
     - 5
     - 153.3
     - 12.8
   * - model
     - 5
     - 105.3
     - 8.8
   * - dac_startup and dac_loop
     - 10
     - 65.0
     - 10.8
   * - flow
     - 1
     - 331.3
     - 5.5
   * - stability
     - 5
     - 59.1
     - 4.9
   * - cold, power, logic
     - 7
     - 19.6
     - 2.3

The faults took 305 s of wall time. A trim run spends most of its time reading the circuit again:
with a time stamp around each step of a scratch copy of the trim deck at tt, the 34 ``reset``
commands took 34.7 s and the 34 noise analyses with their operating points 25.3 s of the run's
61 s. A scratch deck of 400 HV NMOS instances and nothing else takes 1.06 s a reset, so the cost is
the kit's model cards, which each MOS instance carries and ngspice parses again, and the DAC's
434 MOS instances set it. Changing the code with ``alter`` on the code source instead of a reset
keeps the circuit, but its operating point then starts from the node guesses of the old code and
falls back to gmin stepping (3.0 to 3.3 s a code against about 1.5 s for a reset and a noise
analysis, scratch run at codes 26 and 13, the same noise density at code 26 to seven digits). The
CPU item stays open on the pending list. A second run on the same machine (commit a1fefa4, which
changed only study scripts and the model bench's log scan) gave every figure the same and took
44.6 minutes of wall time and 164.4 minutes of CPU.

Crossings (second build step)
-----------------------------

Each block's shortest bench is run once, outside CI, at the crossings of the specification's
ranges with ``make crossings``. The target draws output_core, extracts it, and runs
``scripts/crossings.py``, which runs six benches at eight crossings (48 runs, three at a time)
and writes every figure to ``doc/crossings.csv``. A run that fails or prints no figure fails the
script, and ``doc/crossings.csv`` is then left as it was (the table goes to the run folder).

Every bench that holds output_core simulates its extracted netlist (capacitance only). The
runner (``spice_run.py --extracted``) puts ``build/extracted/output_core.spice`` in place of the
deck's include of ``circuit/output_core.sp`` and writes that swap at the top of the run's log.
The include is replaced rather than followed by a second one, because ngspice keeps the first of
two subcircuits with the same name. The script stops if the netlist is missing or older than the
layout, and fails a run whose log does not show the swap. The DAC's codes bench holds no
output_core, and the CSV names the netlist of each row. The output stage's block benches carry
the circuit's 25 pH choke, 33 pH pad line, stub and pad, as ``rf_chain`` does, and every one but
the transient bench feeds I3 with the DAC's PTAT law.

The crossings are these, with VCC ({vdd} in the decks) and VDD (vdd_logic):

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - MOS
     - Resistors and capacitors
     - HBT
     - Temperature (C)
     - VCC / VDD (V)
   * - fast_hot_low_supply
     - ff
     - bcs
     - bcs
     - 85
     - 2.2 / 1.08
   * - slow_cold_high_supply
     - ss
     - wcs
     - wcs
     - -40
     - 2.4 / 1.32
   * - passives_fast_cold, passives_fast_hot
     - ss
     - bcs
     - wcs
     - -40, 85
     - 2.3 / 1.2
   * - passives_slow_cold, passives_slow_hot
     - ff
     - wcs
     - bcs
     - -40, 85
     - 2.3 / 1.2
   * - vdd_low_vcc_high
     - tt
     - typ
     - typ
     - 27
     - 2.4 / 1.08
   * - vdd_high_vcc_low
     - tt
     - typ
     - typ
     - 27
     - 2.2 / 1.32

The table below gives the worst figure of each group at each crossing, from the run of
2026-12-21 at commit 9e6ce8c (extracted output_core, the final circuit with the HV decoder). A
first run at commit b3e5574, with the LV decoder, gave the same figures in every column below. The chain's
stability is taken in the on state at alpha 0.97 and 0.21, and the worse of the two is given.
ENR comes from the sweep deck at its two alpha ends with ideal bias currents at the shaped and
PTAT laws, so alpha 0.97 stands for code 31 and 0.21 for code 0. These ENR figures are recorded,
not judged, by the script.

.. list-table:: Crossings, worst figure of each group (make crossings, extracted)
   :header-rows: 1

   * - Crossing
     - T_cold (K)
     - \|S22\| on / off (dB)
     - mu stage 1 / stage 2
     - ENR at alpha 0.97 / 0.21 (dB)
     - Result
   * - fast_hot_low_supply
     - 346.1
     - -10.67 / -10.33
     - 1.189 / 1.141
     - 23.23 / 14.61
     - met
   * - slow_cold_high_supply
     - 227.3
     - -10.44 / -10.87
     - 1.220 / 1.159
     - 14.79 / 9.09
     - met, ENR short
   * - passives_fast_cold
     - 223.7
     - -10.89 / -10.61
     - 1.240 / 1.183
     - 13.16 / 7.96
     - met, ENR short
   * - passives_fast_hot
     - 342.8
     - -10.80 / -10.51
     - 1.299 / 1.218
     - 13.56 / 9.42
     - met, ENR short
   * - passives_slow_cold
     - 228.9
     - -10.66 / -11.10
     - 1.130 / 1.099
     - 23.24 / 13.24
     - missed: stage 2's mu
   * - passives_slow_hot
     - 351.2
     - -10.58 / -11.15
     - 1.173 / 1.117
     - 25.33 / 15.90
     - met
   * - vdd_low_vcc_high
     - 291.5
     - -10.78 / -11.09
     - 1.208 / 1.151
     - 19.22 / 11.99
     - met
   * - vdd_high_vcc_low
     - 291.4
     - -10.77 / -11.09
     - 1.211 / 1.154
     - 19.01 / 11.94
     - met

Stage 2's mu misses the project's 1.1 with fast HBTs, slow passives and fast MOS at -40 C:
1.0985 at 196 GHz at alpha 0.97 and 1.0988 at 300 GHz, the end of the sweep, at alpha 0.21. The
previous run, before the cascode-base damping went from 2 to 1 ohm, read 1.097 at 166 GHz. The
miss stands on the pending list. The output stage and the whole chain read mu of 1.110 at every
crossing, set at 1 GHz by the stub. The off-state noise temperature stays below 352 K and
\|S22\| below -10.3 dB in both states, so the output stage meets its rows at every crossing. At
tt the output stage's S-parameter bench gives the same \|S22\| as its sign-off bench at the pad
(-10.778 dB against -10.779 dB on, ``signoff sim signoff/output_core.toml pad --corner tt``).

The DAC is monotonic with no decoder error at every crossing. Its smallest alpha step is 0.184
dB, its largest error against the law 0.105 dB, its shaped factors lie within 0.9 % of the law,
and I3 within 0.16 % of PTAT, with either decoder. The codes bench takes its own temperature ends, so the two
crossings that differ only in temperature give the same factors. A run of the codes bench at tt
(``spice_run.py --corner tt``) also reads a smallest step of 0.184 dB, so the 0.062 dB that an
earlier scratch run at tt read is not seen on the present DAC.

ENR is set mainly by the HBT corner. With HBT wcs it reaches only 13.16 to 14.79 dB at alpha
0.97. Scratch runs of the same two-point deck at the slow corners (``spice_run.py --extracted``)
read 14.72 dB at slow_hot and 14.59 dB at slow_cold, so fast passives take a further 1.2 to 1.4 dB
off. The lowest band edge at alpha 0.97 is 11.69 dB (passives_fast_cold), and the span between
the alpha ends is 4.14 dB (passives_fast_hot) to 9.99 dB (passives_slow_cold), under 10 dB at
every crossing. These are the gain and trim-range shortfalls of the slow corners (see Gain at the
slow corners), at a lower level, and they stand on the pending list.

The run at commit 9e6ce8c took 19.9 minutes of wall time and 59.6 minutes of CPU with three runs
at a time. The DAC's eight codes runs took 330 to 370 s each with the HV decoder (190 to 230 s
with the LV decoder, at commit b3e5574, while other work shared the machine), and the sixteen
stability runs about 50 s each.

Failures met on the way
-----------------------

Peaked interstage networks
   A shunt choke with a series line into the next base gave 25.9 dB at 150 GHz but only 20.8 dB
   at 130 GHz (4.5 mA, tt, scratch run of the chain with an ideal output stage). At the trimmed
   ENR the band edge then fell below 15 dB. A resistor across each choke lowers the network's Q,
   and the networks were tuned at the trimmed current, not at the highest one. The ripple at
   3 mA is now 2.2 dB for 0.2 dB less ENR at 150 GHz.

Stage 2 near instability
   Stage 2 alone had mu of 1.08 at 110 GHz (stability bench, tt). The cascode base was decoupled
   by 0.6 pF with 12 ohm in series, which left it inductive above 100 GHz. A 0.1 pF capacitor
   with 8 ohm gives 1.14 at tt. After the networks were tuned for a flat band, stage 2 fell to
   1.07 at 93 GHz at fast_cold, where its 255 pH choke with 1.66 kohm across it left the
   collector too lightly loaded. A 200 pH choke with 1.27 kohm gives 1.11, for 0.5 dB less ENR
   at the trimmed current.

Slow tail at the cascode bases
   A 1 ps kick into a cascode base left 11 % of its swing after 500 ps (kick bench, tt). It was
   the RC tail of the 0.6 pF decoupling against a 1 kohm divider, not ringing. A lower divider
   (0.6 k over 2.1 k) and the smaller capacitor shorten the tail to 6.5 %.

Output stage driven from a low impedance
   The output stage's input is about 7 - j17 ohm. With the networks tuned against an ideal
   output stage, ENR at 150 GHz fell by 6 dB once the real block was in place. The stage-2
   line and choke were tuned again with the real block.

Operating points that fail at the corners
   In the first cut every operating point of the chain needed gmin stepping, and one tt and three
   slow_hot mismatch samples did not converge at all. The output stage alone showed why (its own
   bench at tt, with a probe module that prints the node voltages at every Newton iteration):
   the enable node had no DC path while both inverter devices were off, so the first Newton
   steps put it at -2.7 to +4.5 V, the kit's MOS models (which have no voltage limiting) turned
   that into large switch currents, and the self-heated output devices went below absolute zero.
   An 82 kohm pull-down in rhigh now holds the enable node at VSS until the inverter drives it,
   and the base switch, which made the cold state fail for two of six mismatch seeds and is
   redundant with the reference switch, was removed. The output stage then converges by plain
   Newton at tt in 9 (hot) and 12 (cold) iterations instead of 399 and 148, and its hot-state
   gain moves by 0.07 dB.

   Plain Newton still fails in three places that the circuit cannot mend. At 85 C a single
   self-heated npn13G2 between ideal sources fails, because the model starts every junction at
   its critical voltage (about 20 mA a device) and its thermal limiter allows 100 K an
   iteration. At -40 C nodes fed by an ideal current land near 500 V in the first step, which
   the kit's MOS models accept unlimited. In the DAC a chain of five minimum inverters already
   returns NaN. Every whole-circuit operating point therefore took dynamic gmin stepping, about
   1000 iterations and 4.5 s at tt, and that set the CPU time of CI. The tt samples that failed
   in the first cut now converge.

Operating points started from guesses
   Scratch decks at tt, fast_hot and slow_hot (whole circuit, code 25, plain Newton with gmin and
   source stepping turned off) showed which starting values Newton needs. With every node set
   from a converged solution it converges in 11 to 16 iterations at all three corners, even with
   the typical solution at the hot corners. It fails again when the decoder's nodes are left
   out, when the DAC's analog nodes are left out, when the fixture's code and supply nodes are
   left out, or at 85 C when the output stage's three thermal nodes are left out. The decoder's
   nodes must also match the code: code 25's values at code 26 fail. ``scripts/gen_nodeset.py``
   therefore takes the whole circuit's operating point at every code in both states at tt and
   writes ``benches/nodeset.inc``: logic nodes as the bit of the code in a mask, other nodes as a
   cubic in the code for each state (largest error 0.31 K on a thermal node, 80 mV on a voltage),
   all scaled by the supplies' start so that a power-up starts from 0 V. Inside output_core only
   its nets and the HBTs' thermal nodes are kept, because the extracted core takes those names
   from the schematic but names its devices' inner nodes its own way. The whole-circuit decks
   set each code and state with ``alterparam`` and ``reset``, which reads the guesses again, and
   the figures are unchanged (trim bench at tt: 17.818 dB at code 25, range 7.1725 dB, as
   before). Each code now costs about 1.3 s of parsing and 0.6 s of analysis instead of 5 to 7 s.
   The guesses only start Newton and are released before it converges, so a stale file slows a
   bench but does not change a figure; ``make nodeset`` remakes it after a change of the
   circuit's nodes.

   The first sign-off run with the guesses showed that slow_hot still fell back to gmin stepping
   in the hot state (33 of 34 operating points of every slow_hot trim run), where the output
   core's nets were not guessed. With them, slow_hot's hot state converges in 20 iterations, but
   its cold state then fails, because the typical cold-state guesses of the core (its switch node
   at 0.16 V against 0.51 V there) lead Newton astray. The core's nets are therefore guessed in
   the hot state only, inside ``.if (en == 1)``, and every trim, sparam and kick operating point
   at slow_hot then converges (signoff sim runs of each at slow_hot and of sparam at fast_hot).

A stability run that did not end
   The first cut of the split stability bench ran its third point again and again (signoff sim
   at fast_cold, stopped after 3 minutes). Its inner loop skipped a two-port with ``continue``,
   and ngspice carried that ``continue`` to the outer loop, whose index had not moved. The write
   is now guarded by ``if`` instead, and the bench runs its four points once.

A figure split by a note
   The model bench at fast_hot stopped with 'no zre_04 in the log' once plain Newton was tried
   before gmin stepping: ngspice's note on stderr had landed inside a printed figure, because the
   bench read stdout and stderr as one stream. It now keeps them apart, as scripts/spice_run.py
   does.

A planted fault in a drawn cell
   The sign-off run of 2026-12-21 on a clean clone lost the fault ``switch_polarity``, which
   turns output_core's cold-state switches in ``circuit/output_core.sp``. In the patched copy the
   schematic no longer matches the layout, so the extracted core came back with the extractor's
   own device and net names, and the nodeset on the output stage's thermal nodes stopped every
   deck ('.nodeset syntax error' on a missing node, which ngspice only forgives for a plain
   number). Each output-core name in ``benches/nodeset.inc`` now has a 1e15 ohm anchor. A
   patched copy then ran, but the benches simulate the extracted layout, which the patch does not
   change, and tcold stayed met (293.6 K at tt). ``tests/faults/enable_tied_high.patch`` ties
   the output stage's EN to VDD in the chain, which is not drawn: the cold bench then reads
   32657 K at tt.

   The patch now makes the same slip in ``layout/output_core.py`` as in the schematic: the enb
   wire to the switches' gate column is cut, and EN is brought to it on Metal4. Its entry in
   ``signoff/spotnoise.toml`` has ``build = "make layout"``, so the patched copy's GDS is drawn
   again before the cold bench runs. The drawn cell matches the patched schematic (``signoff
   run signoff/output_core.toml --only drc,lvs`` in a patched copy, DRC clean), and the cold
   bench in the fault's copy reads 31661 K at tt, 8822 K at slow_hot, 10180 K at slow_cold,
   97001 K at fast_cold and 109827 K at fast_hot (``signoff run signoff/spotnoise.toml --only
   faults``, extracted). That command also starts a spec run of a clean copy, which was stopped
   before it ended. On the unpatched tree the cold bench reads at most 349.0 K.

Stage 2 with a steered cascode
   These were met while stage 2 was built and its chain retuned (sweep bench and scratch decks
   of the chain, schematic):

   * B sources that used ``temper`` for the ideal bias made every operating point of the sweep
     fail, because source stepping does not scale them. Plain current sources set from the
     corner's temperature by ``scripts/sweep.py`` converge.
   * A ``.param`` default in the sweep deck overrode the values that the script passed, so every
     corner ran with the 27 C currents. The deck now carries no defaults.
   * With the replica emitters on a bare diode, the common-emitter collector sat at 0.61 V at
     slow_hot. A diode and 1.1 kohm hold it at 0.90 to 0.95 V, with IBS at 1.835 V at slow_cold.
   * The signal side took only 0.94 of the current at alpha 0.97, because the cascodes' 28 ohm
     emitter drop at 25 times the replica current was not matched. 0.8 kohm in each replica
     emitter gives 0.972 and 0.35 dB more ENR.
   * A 36 pH stub took the amplifier's mu to 1.094 at 1 GHz, about the reciprocal of the stub's
     reflection. 42 pH (mu 1.110) is kept.
   * Stage 2's base decoupling of 0.2 pF with 8 ohm gave mu 1.109 at fast_cold. After the gain
     work (0.3 pF on both cascode bases), 2 ohm of damping gave 1.089 on the stability bench at
     fast_cold, and 1 ohm gives 1.111.
   * A 2.3 dB attenuator left -8.72 dB of S22 at slow_cold. It was set to 2.6 dB, and later to
     2.0 dB with a 59 ohm collector load once the interstages were matched (-9.14 dB on the
     output stage's own bench).
   * Three dump devices instead of four put 2.06 mA an emitter at fast_hot for only 0.12 dB, and
     interstage 2 without its 2.03 kohm resistor took stage 2's mu to 1.089. Both were reverted.

Cascodes starved at power-up
   The soa bench read 2.16 V across both cascodes of stage 2 for 280 ns after IREF arrived (tt,
   cold state). I2 came up about 250 ns before I2S and I2D, whose PMOS mirror has a large gate
   to charge, so the common-emitter device conducted under cascodes with no base drive,
   saturated and left the whole feed across them. I2's output gate now follows the shaped line
   through 1 Mohm and 1 pF, which turns I2 on about 1 us after the steering currents, and the
   worst Vce of the power-up is 1.43 V at tt. With IREF absent the tail of stage 2 and the middle
   node of stage 1 had no DC path, and stage 1's lower device reached 1.62 V at fast_hot. Each now
   has a divider in rhigh, as the output stage has, which holds it near 0.45 x VCC (stage 2) or
   0.68 of the cascode base (stage 1) and adds about 0.1 mA when the stage is biased.

Single codes without an operating point
   The whole-circuit sign-off run lost one code of 32 at fast_hot in the trim and sparam benches
   (all of dynamic gmin, true gmin and source stepping failed, and the transient operating point
   too). The failed plain Newton attempt leaves node voltages of up to 1e5 V from the kit's
   unlimited MOS models and the self-heated HBTs at 85 C. Starting directly with gmin stepping
   (``noopiter``) moved the failure to another code. With a 1 Gohm shunt at every node instead of
   10 Gohm, every code of the trim bench at fast_hot and slow_hot converges (scratch runs of codes
   23 to 25, then the whole trim bench at both corners). The shunt takes 2 nA at 2 V.

Power-up transient stopped at slow_cold
   The soa bench's power-up at slow_cold stopped at 4.54 us of the supply ramp with 'timestep
   too small' in stage 1's lower device (sign-off run, after stage 1's mid node got its hold
   divider). With the transient's step limited to 5 ns instead of 20 ns it runs through, and the
   worst Vce there is 1.39 V. Once the operating points started from guesses, the power-ups ran
   through at every corner with a 20 ns limit again, but with the HV decoder the fast_hot power-up
   stopped the same way at 11.9 us, as IREF arrived, in stage 1's lower device. At 10 ns it runs
   through, and the bench now uses 10 ns (see CI time).

Slow tail at stage 2's dump base
   The kick bench kicks stage 2's signal and dump cascode bases and its tail. In the sign-off
   run of 2026-12-21 the dump base (IBD) left 0.114 to 0.137 of its first swing after 500 ps at
   the five corners, against the project's 0.1, as a drift with no zero crossing (0.129 at tt in
   a ``signoff sim`` run of the same circuit). It is the settling of the dump replicas' bias,
   not ringing. At code 31 the four dump replicas share about 6 uA of I2D, so each shows about
   17 kohm of emitter resistance, and with their 0.8 kohm resistors and the replica emitter
   node (1.1 kohm and a diode) about 5.6 kohm lies behind IBD. Against it sit about 0.55 pF:
   the 0.3 pF decoupling and about 0.25 pF of the DAC's output drain, the replicas and the dump
   cascodes. A scratch .ac deck of the whole circuit (tt, code 31, hot state, schematic) read
   5.64 kohm at 10 MHz and 282 ohm at 1 GHz at IBD, and 245 fF once the decoupling was taken
   out, so the tail's time constant is about 3 ns. The bench reads the swing left against the
   mean of each period's last 20 ps, and a single pole slower than about 0.35 ns reads more
   than 0.1 however small its swing is. By estimate, five times I2S + I2D lowers the replicas'
   share to about 1 kohm, but the replica emitter node's 1.1 kohm does not scale, so the time
   constant stays near 1 ns, which is why that attempt moved the figure only from 0.141 to
   0.130.

   A shorter time constant needs a hold with a loop gain of about 10 at slow_cold, because a
   diode-connected load cannot fall below Vt / I2D. A stage that drives the cascode bases from
   such a loop needs its input about one Vbe above them, near 2.5 V, while VCC is 2.2 V at the
   slow corners, so no loop was built. The dump base carries a damped bulk capacitor instead (0.3
   pF in series with 78 ohm of rsil) beside its 0.3 pF decoupling. About a third of a kick's
   charge now moves into that capacitor with a time constant of about 15 ps, which makes most of
   the first swing that the bench reads, and the bias tail behind it is smaller because the node
   holds more capacitance (17.7 uV against 45 uV in the late window for the 1 fC kick at tt). The
   tail's own time constant is not shorter (about 4.8 ns by estimate, against about 3 ns). At 150
   GHz the 78 ohm branch leaves the 1 ohm decoupling as it was.

   The attempts were compared on a scratch deck that kicks only the signal base at 10 ps and the
   dump base at 520 ps, in the hot state, with the schematic output core (0.129 at tt without
   a change, as in the bench).

   .. list-table:: Attempts at the dump base, scratch kick deck, schematic
      :header-rows: 1

      * - Change at IBD
        - Dump base at tt (other corners)
        - Result
      * - Decoupling damped by 9.2, 18 or 25 ohm instead of 1 ohm
        - 0.165, 0.142, 0.107 (0.113 at fast_hot)
        - not kept, too little of the first swing is shared
      * - Decoupling damped by 39, 50 or 78 ohm
        - 0.066, 0.052, 0.025 (0.075 and 0.061 at fast_hot)
        - not kept, at 39 ohm the base impedance at 150 GHz went from 2.7 ohm at -70 degrees
          to 8.3 ohm at -50 degrees (scratch .ac deck)
      * - About 100 ohm between the DAC's output and the stage's dump base
        - 0.027
        - not kept, the tail stays whole at the stage's own dump base, which the bench does
          not kick
      * - Damped bulk capacitor of 0.15 pF with 39 ohm, or 0.3 pF with 25 ohm
        - 0.090, 0.059
        - not kept, too little margin
      * - Damped bulk capacitor of 0.3 pF with 39 ohm
        - 0.043 (0.055 at fast_hot, 0.032 at slow_cold)
        - replaced by the next
      * - Damped bulk capacitor of 0.3 pF with 78 ohm
        - 0.031 (0.040 at fast_hot)
        - kept, its slower share depends less on where the early window starts

   With the capacitor, ``signoff sim`` of the kick bench (schematic, extracted output core)
   reads the following. The signal base sets the row at every corner, in the cold state.

   .. list-table:: Kick bench with the damped bulk capacitor, signoff sim, no mismatch
      :header-rows: 1

      * - Corner
        - kick_decay_max
        - Dump base, hot and cold state
      * - tt
        - 0.0932
        - 0.0306, 0.0307
      * - slow_hot
        - 0.0898
        - 0.0259, 0.0260
      * - slow_cold
        - 0.0903
        - 0.0224, 0.0224
      * - fast_cold
        - 0.0962
        - 0.0369, 0.0370
      * - fast_hot
        - 0.0944
        - 0.0395, 0.0395

   The other rows of stage 2 hold (``signoff sim``, no mismatch). Stage 2's mu is 1.1103 at code
   31 and 1.1125 at code 0 at fast_cold, and 1.1599 and 1.1512 at tt, each within 0.0001 of the
   same runs without the capacitor. The trim bench reads 17.876 dB at code 26 and a range of
   7.096 dB at tt, 17.957 dB at code 18 and 9.344 dB at fast_cold, and 14.740 dB at code 31 (not
   found) and 4.468 dB at slow_hot, with steps of at most 0.348 dB. Each ENR is 0.001 dB lower
   and each range up to 0.002 dB narrower than before. The soa bench at fast_hot reads 1.509 V
   at the dump cascode, as before.

   The signal base now sets the row, at up to 0.096 (fast_cold). A like capacitor there brought
   it to 0.069 (78 ohm), 0.059 (150 ohm) or 0.052 (300 ohm) on the scratch deck at fast_cold in
   the cold state, but lowered stage 2's mu at fast_cold by 0.0010, 0.0006 and 0.0004 on the
   stability bench, where the margin is 0.010, so it was not kept. The kick bench's figures also
   move with its 1 ps step limit. At fast_cold (scratch copies of the bench, schematic output
   core) the row reads 0.0941 with a 0.5 ps limit, 0.0969 with 1 ps and 0.0959 with 2 ps, and the
   dump base 0.034, 0.037 and 0.039.

DAC device checks that named a plot
   The soa generator's voltage lines read each node from the plot of the analysis by name, and
   the DAC generator takes the same lines for the device checks of the DAC's own benches, which
   have no such plot. The DAC was not regenerated after that change until its decoder changed,
   and then the step bench stopped with 'simplot: no such variable' (fast_hot). The generator now
   gives the plot's name to the soa bench only.

Devices missing from the soa bench
   The generator of the soa bench read only ';' comments, so it took the words of every '$'
   comment in the DAC for nodes and skipped 45 devices without a word. It now strips both kinds
   of comment and stops on any instance it cannot classify.

Output stage
   The output stage met these on its own bench (``benches/blocks/output_core_*.sp``):

   * In the cold state the middle node floated up to the cascode base and put 1.56 V across the
     upper device at fast_cold. A divider in rhigh holds it at 0.68 of the cascode base.
   * The cascode base switch, a 20 um HV nMOS with 1.08 V of gate drive, left the base at 1.5 V
     at slow_hot. It is now 60 um wide.
   * During a 1 ns VCC ramp the cascode base lagged VCC and the upper device reached 2.03 V. The
     base is now decoupled to the choke's feed, with a capacitor ratio equal to the resistor
     ratio, so it follows the ramp.
   * The EN edge pushed the inverter's output 17 mV above VDD through its gate-drain
     capacitance. An RC filter on EN slows the edge to about 3 ns and leaves 0.7 mV.
   * With full base-current compensation the mirror gave 8.3 mA, because the output device runs
     about 5 K warmer than its reference. The reference's base resistor was lowered to 4.7 k.

Bias DAC of the first cut
   The first cut's DAC, which set the current of stages 1 and 2, met these on its own benches:

   * Units sized by width missed the law, because the model's current per micron depends on the
     finger width (4.8 to 6.9 uA/um from 1 to 10 um). Every nMOS leg is now built from one finger
     cell, and each unit is a whole number of fingers, rounded so that every code stays within
     half a finger of the law.
   * The short LV units change about 4 % per 50 mV of drain voltage in weak inversion, so a
     cascode gated from VDD gave ratio errors that moved with the code. Every leg, the reference
     included, now has its own HV cascode at the same current a finger.
   * A unit turning on dipped the gate line by 4 mV (8 % of every current) for about 10 ns. A
     source follower in a compensated loop with the cascoded reference now drives the line.
   * Plain HV PMOS outputs drifted 3 % against the law over the codes. Every PMOS now has a
     low-voltage cascode, with the main devices' Vsd set by a resistor, and the cascode bias is
     held by a MIM capacitor to VCC.

Output core layout (first drawing)
----------------------------------

output_core is drawn by ``layout/output_core.py``, a klayout.db script that places the kit's
PCells and draws every wire itself. ``make layout`` writes ``build/layout/output_core.gds`` and
the picture ``doc/output_core_layout.png``. The RF line runs along the north edge in one
straight row: IN at the west edge on TopMetal1, the input DC block, xq1 and xq2 (both turned so
that the base faces the input and the collector the output), the load capacitor, the output DC
block, and the attenuator, whose 28 um series leg ends at OUT on the east edge. COL climbs to
TopMetal1 just east of xq2's collector and leaves by the north edge. VSS shields xq2's emitter
from its collector (see Off-state coupling past the cascode). The mirror reference xqref sits under xq1 and shares
its emitter strip, so both run at the same temperature, and the reference switch lies beside it.
The cascode base network, the cold-state switch, the EN inverter and filter and the large
decoupling capacitors lie south of the RF line. EN, IB and VDD enter at the west edge, VCC and
FEED at the east edge, and VSS is labelled on its Metal3 bus. The two shunt legs of the
attenuator are the same PCell, mirrored about the series leg, each joined straight to its end of
it. Substrate ties sit on the VSS buses and under xq1's emitter strip.

The core measures 99.7 um by 146.8 um (14,637 um2, ``signoff run signoff/output_core.toml``).
Most of it is the 4 pF FEED and 3 pF ref decoupling, which lie under the bias.

Sign-off of the core
~~~~~~~~~~~~~~~~~~~~

``signoff/output_core.toml`` checks DRC with the kit's deck, LVS against
``circuit/output_core.sp`` and the core's own rows on its extracted netlist (capacitance only).
Its bench, ``benches/blocks/output_core_pad.sp``, feeds the core from a 50 ohm port and a PTAT
bias current, loads it with the output choke, the pad line, the stub and the pad of
``rf_chain``, and reads the attenuator loss with OUT into 50 ohm. The figures below are from
``signoff run signoff/output_core.toml`` (extracted).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure, worst corner
     - Range over the corners
   * - \|S22\| at the pad, both states, 130 to 170 GHz
     - at most -8 dB
     - -10.32 dB, fast_hot
     - -10.78 to -10.32 dB
   * - attenuator loss at 150 GHz
     - 1.8 to 2.3 dB
     - 2.21 dB, slow_cold
     - 1.93 to 2.21 dB
   * - on-to-off ratio of the transmission to the pad
     - at least 32 dB
     - 34.13 dB, slow_hot
     - 34.13 to 44.10 dB

All three rows are met. The layout fault
``tests/faults/attenuator_short_leg.patch`` draws the series leg 0.8 um long instead of 1 um.
LVS passes it, because resistor bodies are not compared, and the attenuator loss falls to 1.65
to 1.89 dB, outside its row at three corners.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The extracted netlist carries 235 fF of wiring capacitance in all. On the RF nets it compares
with the schematic's former estimates as follows (``signoff extract``, capacitance to VSS, and
in brackets the total with coupling to other nets):

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted (fF)
   * - IN
     - 5
     - 4.0 (5.6)
   * - base
     - 6
     - 9.9 (12.0)
   * - mid
     - 4
     - 9.7 (12.3)
   * - COL
     - 8
     - 9.7 (15.0)
   * - load
     - 3
     - 5.3 (9.4)
   * - att
     - 5
     - 10.4 (16.1)
   * - OUT
     - 5
     - 5.9 (9.1)

The excess on base, load and att is mostly the Metal5 bottom plates of the three MIM capacitors
(about 5.5 fF under each 20 um capacitor and 4 fF under the 16 um one), which the estimates left
out. mid carries 3.8 fF more to VSS than before the shield of the next section, and COL couples
0.9 fF to mid.

Off-state coupling past the cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the cold state both cascode devices are off. The input still reaches xq1's base and couples
through xq1's base-collector capacitance to mid, and any capacitance from mid to COL then
bypasses the off xq2. The pad bench at slow_hot reads 34.0 dB of on-to-off ratio on the
schematic (``signoff sim signoff/output_core.toml pad --corner slow_hot --schematic``), so the
circuit meets its 32 dB and the shortfall of the first layout was in the wiring.

A scan of the first layout's extracted netlist found the path. Each coupling capacitor between
two signal nets was removed in turn from the pad bench's deck at slow_hot (scratch runs,
extracted). Only COL to mid mattered: without its 2.0 fF the ratio read 36.4 dB, against
30.4 dB with it, and no other coupling moved the ratio by more than 0.2 dB. The 2.0 fF had two
parts. The collector's via stack to TopMetal1 and the COL column stood beside the whole 11 um of
xq2's collector strip, about 1.1 um from the emitter's Metal2 sheet, and gave 0.4 fF. The rest
lies in the PCell itself, whose emitter sheet on Metal2 ends 0.25 um from the collector strip on
Metal1.

Two changes to ``layout/output_core.py`` mend it. Metal1 still takes the current off the whole
collector strip, but the climb to TopMetal1 now starts 0.6 um east of the strip and covers only
its middle 5.5 um. Up to Metal5 it is 2.5 um wide, as far as the load capacitor allows, and
TopVia1 and the COL column above it are 1.7 um wide (36.6 to 38.3 um), which the TopMetal1
spacing to the load capacitor's plate sets. Each lower via level of the climb has 55 vias (69
before) and TopVia1 has 5 (10 before). Then VSS shields the emitter: a Metal2 strip 0.5 um wide
over the collector strip, and a Metal3 sheet over xq2's emitter, joined by Via2 and tied to
xq1's emitter on Metal2 at the north edge. COL to mid falls to 1.6 fF with the climb moved
(31.3 dB at slow_hot) and to 0.9 fF with the shield. The Metal2 strip alone gave 33.1 dB and the
Metal3 sheet alone 32.3 dB.

The ratio before and after, from the pad bench on the extracted core (before: ``signoff sim
signoff/output_core.toml pad`` with the former layout, after: ``signoff run
signoff/output_core.toml``, both on 2026-12-21), with the schematic beside them:

.. list-table::
   :header-rows: 1

   * - Corner
     - Former layout (dB)
     - Shielded layout (dB)
     - Schematic (dB)
   * - tt
     - 34.65
     - 39.29
     - 40.02
   * - slow_hot
     - 30.40
     - 34.13
     - 34.00
   * - slow_cold
     - 33.15
     - 37.38
     - 38.05
   * - fast_cold
     - 38.35
     - 44.10
     - 46.80
   * - fast_hot
     - 36.43
     - 41.68
     - 42.90

The shielded layout beats the schematic at slow_hot because mid now has 3.8 fF more to VSS, which
shunts it in the off state. In the hot state mid is xq2's emitter, a node of a few ohms, so this
costs little. COL's own capacitance to VSS rose by 1.3 fF: the shield adds 1.9 fF and the
shorter climb takes off 0.7 fF. The area is unchanged. The whole circuit, run with ``signoff sim
signoff/spotnoise.toml BENCH --corner C --samples 0`` on the former and the shielded layout on the
same day (extracted), moved as follows:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Former layout
     - Shielded layout
   * - trim, tt: code, ENR at 150 GHz, band minimum
     - 26, 17.88 dB, 15.78 dB
     - 26, 17.81 dB, 15.84 dB
   * - trim, slow_hot: code, ENR at 150 GHz, band minimum
     - 31, 14.74 dB, 12.58 dB
     - 31, 14.68 dB, 12.51 dB
   * - cold, fast_hot: T_cold
     - 350.3 K
     - 347.2 K
   * - cold, slow_hot: T_cold
     - 350.2 K
     - 349.0 K

T_cold on the shielded layout is 292.1 K at tt, 227.5 K at slow_cold and 226.3 K at fast_cold.
The stability bench at fast_cold (mu 1.110 for the amplifier and the output stage in both
states, stage 2 1.1103), the kick bench at fast_cold (0.134) and the soa bench at fast_hot
(Vce 1.509 V, junction 112.2 C, 1.66 mA per emitter) read as before on the shielded layout. The
sparam bench and the other corners were not run again. A climb with Metal1 also cut to the
middle 5.5 um gave 0.03 dB more ENR at slow_hot, but it made the collector current run along
the PCell's 0.44 um strip, so it was not kept.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole-circuit trim, cold and sparam benches now simulate the extracted core at every
corner, so enr_band, enr_150, tcold, s22_on and s22_off are judged on it. Each was run once a
corner with ``signoff sim signoff/spotnoise.toml BENCH --corner C --samples 0``, the schematic
with ``--schematic``, on 2026-12-21. The schematic runs are of the core with its former wire
estimates and the former output network (29 pH choke, 20 pH pad line), and the extracted runs
of the core as drawn with the retuned network (25 pH, 33 pH, see below).

.. list-table::
   :header-rows: 1

   * - Corner
     - ENR at 150 GHz, trimmed (code), schematic / extracted
     - ENR at the schematic's code, extracted
     - Band minimum (dB), schematic / extracted
     - T_cold max (K), schematic / extracted
     - \|S22\| on / off (dB), schematic, then extracted
   * - tt
     - 17.82 (25) / 17.88 (26)
     - 17.62
     - 15.99 / 15.78
     - 295.7 / 293.6
     - -9.08 / -9.65, then -10.75 / -11.00
   * - slow_hot
     - 14.91 (31) / 14.74 (31)
     - 14.74
     - 12.80 / 12.58
     - 352.7 / 350.2
     - -8.36 / -8.69, then -10.54 / -11.09
   * - slow_cold
     - 15.12 (31) / 15.03 (31)
     - 15.03
     - 13.45 / 13.05
     - 229.8 / 228.3
     - -8.25 / -8.61, then -10.40 / -10.98
   * - fast_cold
     - 17.89 (17) / 17.96 (18)
     - 17.65
     - 15.95 / 15.78
     - 229.6 / 228.0
     - -10.30 / -10.92, then -10.38 / -10.30
   * - fast_hot
     - 17.92 (12) / 17.95 (13)
     - 17.65
     - 16.13 / 15.98
     - 352.4 / 350.3
     - -10.18 / -10.94, then -10.46 / -10.24

The drawn core costs 0.08 to 0.27 dB of ENR at a fixed code, which the trim takes up with one
more code at tt and at the fast corners. The slow corners stay at code 31 and lose 0.08 to
0.17 dB more of the gain that they already lack. T_cold moves by less than 3 K. The worst
\|S22\| improves from -8.25 dB to -10.24 dB with the retuned network.

The CPU time of the runs, from ``/usr/bin/time`` around each ``signoff sim`` (seconds,
schematic / extracted, in the order tt, slow_hot, slow_cold, fast_cold, fast_hot): trim 115 / 89,
119 / 158, 125 / 110, 128 / 110, 90 / 110, 578 / 577 in all; sparam 174 / 193, 288 / 255,
180 / 253, 210 / 246, 219 / 262, 1069 / 1208 in all; cold 42 / 67 in all. The three benches
together took 1688 s on the schematic and 1851 s extracted, 9.7 % more. The runs shared the
machine with other work, and single runs of the same bench differ by up to 30 % (the trim bench
at slow_hot took 121 s and 158 s on the extracted core with the two shunts), so this figure is
known to about 10 %. The extracted netlist holds 122 capacitors and 16 floating nets, the
bodies of the resistors, besides the devices.

The other benches were run on the extracted core at one or two corners only, with ``signoff
sim``: stability at fast_hot and fast_cold (mu 1.110 for the amplifier and the output stage in
both states, stage 2 1.1105 at fast_cold, with the 1 Gohm shunt), kick at fast_cold (0.134, the
dump base as before) and soa at fast_hot (Vce 1.509 V, junction 112.2 C, 1.66 mA per emitter,
LV MOS 1.32 V, HV MOS 2.40 V). Their other corners, and the power, dac_loop and dac_startup
benches, were not run on it.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

IB shorted to VSS
   The first extraction found IB and VSS shorted (``signoff extract``). A Metal3 to Metal5 stack
   that ties the filter capacitor's bottom plate to VSS also drew Metal4, across the IB column on
   Metal4. The stack was moved clear of it.

Notches at the MIM top plates
   DRC found TopMetal1 notches of under 1.64 um where wires met the capacitors' top plates. The
   kit's cmim PCell insets its TopMetal1 from the MIM edge by an amount that depends on the size
   (0.55 um at 20 um, 0.04 um beyond it at 10 um). The script now reads each plate from the PCell
   and overlaps it by 2 um.

Wire estimates refused by LVS
   The full LVS check refused the schematic's estimated wire loads (``cparasitic``) as ideal
   elements that cannot be drawn, although ``signoff extract`` had matched. They were removed
   from ``circuit/output_core.sp``, since the extracted netlist carries the wiring itself.

Output match lost to the layout's capacitance
   The first floorplan took COL 52 um along the east edge on TopMetal1 and climbed to TopMetal1
   over the full 28 um of both attenuator ends. COL read 10.7 fF, att 12.9 fF and OUT 11.5 fF,
   and the pad bench read \|S22\| of -5.2 dB at tt against -10.2 dB on the schematic. With the
   RF line on the north edge (COL 14 um long) and narrow Metal2 straps on the attenuator ends, the
   pad bench read -6.8 dB, and the whole circuit -6.56 dB at slow_cold (sparam, extracted, former
   network) against -8.25 dB on the schematic. The rest is the MIM bottom plates, about 10 fF
   more on the collector side than the estimates, which detunes the output choke. A sweep of the
   choke and the pad line on the pad bench at the five corners put the choke at 25 pH (from
   29 pH) and the line at 33 pH (from 20 pH), in ``circuit/rf_chain.sp``, and the whole circuit
   then reads -10.24 dB worst (sparam, extracted, fast_hot).

Operating point lost in the cold state at fast_hot
   With the extracted core the sparam bench at fast_hot lost the cold state's operating point
   at code 13 (dynamic gmin, true gmin and source stepping and the transient operating point all
   failed, ``signoff sim``, extracted, 1 Gohm shunt). A scratch run of that code alone failed the
   same way and converged with a 0.5 Gohm shunt at every node, as it did with the extracted
   resistor bodies taken out. The shunt is now 0.5 Gohm (4 nA at 2 V) in both configurations.
   The schematic runs of the comparison above had 1 Gohm, the extracted ones 0.5 Gohm, which
   moved ENR at tt by 0.02 dB on the extracted core.

On-to-off ratio below its budget
   The pad bench read 30.4 dB of on-to-off ratio at slow_hot on the extracted core against
   34.0 dB on the schematic. 2.0 fF from COL to mid let the off state leak past the cascode.
   Narrowing mid's Metal2 over xq2 to a bridge took off only 0.2 fF. A scan of the couplings
   showed that the collector's climb beside the whole collector strip and the PCell's own
   emitter sheet held the rest. The climb was moved off the strip and xq2's emitter shielded with
   VSS on Metal2 and Metal3, and the pad bench now reads 34.13 dB (``signoff run
   signoff/output_core.toml``, extracted). See Off-state coupling past the cascode.

Metal2 space beside a wide line
   The Metal2 column that feeds IB into ref ran 0.23 um from xq1's emitter sheet (1.55 um wide)
   over 7.05 um, where M2.e asks 0.24 um beside a line wider than 0.39 um over a run of more than
   1.0 um. Neither sign-off's DRC nor the kit's ``run_drc.py`` (main and maximal decks, KLayout
   0.30.8) reported it on that layout; a check of the rule outside the kit's deck found it. The
   column now starts 0.28 um clear of the sheet, at x = 28.05 um, and the via rows under it keep
   0.155 um of Metal2 around them.
   On the layout of the fix, ``signoff run signoff/output_core.toml --only drc,lvs`` passes, the
   kit's ``run_drc.py`` reports no width or space rule (only the density rules of a filled chip),
   and ``make sim`` at tt still reads code 27 and 17.794 dB; the extracted capacitance on ref
   fell by 0.3 fF of its 3 pF decoupling.

Steered bias DAC (second build step)
------------------------------------

The DAC (``circuit/trim_dac.sp``, written by ``scripts/gen_trim_dac.py`` from the code law in
``circuit/trim_law.csv``) no longer sets a stage current. It gives stage 2's cascodes the signal
and dump currents I2S and I2D, whose sum is fixed and whose ratio alpha = I2S / (I2S + I2D)
follows the code. Until the law is fitted against the sweep of ENR against alpha, the law file
holds a geometric law from 0.21 to 0.97, a step of 0.213 dB in alpha (0.43 dB of noise power).

IREF enters an HV nMOS diode, whose copy feeds the PTAT gate line of I3. A copy of the PTAT
current through an rsil resistor gives 0.3 V at 27 C, and an amplifier with an HV PMOS pair
forces that voltage across an rppd resistor through an HV nMOS driver. The driver's current
sets the shaped gate line of I1, I2 and the unit array, which therefore follow IREF times the
rsil to rppd ratio. The array holds 400 LV unit fingers (0.3 um by 8 um): an 84-finger code-0
share that always feeds the signal sum, a 12-finger dump share, and 31 units of 4 to 19 fingers.
Each unit is steered by a pair of LV nMOS switches into one of two sum nodes, and an HV nMOS
common-gate cascode above each sum node keeps the sum nodes' swing off the LV switches. Matched
HV PMOS mirrors (ratio 2) give I2S and I2D.

The decoder is built from HV devices (0.45 um long) on its own rail, about 10 mV below VDD, so
the only LV devices its nodes reach are the switches' gates. Two inverters buffer each code pin,
and a tree of AND and OR gates (each a NAND or NOR and an inverter) forms the thermometer levels
of the lower bits up to level 3. Level 4 is made of switch drivers, one for each level and its
complement (``level4_k`` and ``level4_k_bar``), and the top bit has a wide switch driver of its
own (``top`` and ``top_bar``). A driver pulls each output down through an nMOS tree taken
straight from its inputs and their complements. The pull-up of the true output is gated by a
late copy of the complement (a NAND or NOR of the same inputs), and the pull-up of the
complement by the true output. Each pull-up is therefore released only after the pull-down tree
of its own output conducts, and its channel charge goes into a node that is already being pulled
low. A 30 fF MIM capacitor on both phases of every level-3 output and of ``bit_2`` slows the
edges that couple into a held output through the trees, and the second buffer of ``bit_3`` is
eight times wide for its 15 drivers.

The top bit is combined in each unit's own switches. Below half scale a unit goes to the signal
side when ``top`` or its level-4 output is high, so its two signal switches are in parallel and
its two dump switches in series. Above half scale the reverse holds, and unit 16 has one switch
on each side, driven by ``top``. A series pair's middle node floats only while both of its gates
are low, so no kick there can put more than a junction drop across either switch.

.. list-table:: Decoder devices, ``scripts/gen_trim_dac.py``
   :header-rows: 1

   * - Part
     - Devices
     - Size (pull-up / pull-down, um)
   * - pin buffers, 5 pairs of inverters
     - 20
     - 1.0 / 0.5, the second buffer of ``bit_3`` 8 times
   * - levels 2 and 3, 8 gates
     - 48
     - NAND 1.0 / 1.0, NOR 2.0 / 0.5, inverter 1.0 / 0.5
   * - switch drivers, 14 gates of level 4, the middle buffer and the top bit's buffer
     - 152
     - pull-ups 0.6, trees 1.0 in parallel and 2.0 in series, late gate 0.5 / 0.5, the top
       bit's buffer 8 times
   * - edge capacitors
     - 14 cap_cmim
     - 4.5 by 4.5
   * - unit switches, LV
     - 124
     - 0.3 / 0.13, as many fingers as the unit

.. list-table:: Output currents at 27 C, set in ``scripts/gen_trim_dac.py``
   :header-rows: 1

   * - Output
     - Current
     - Follows
     - Load
   * - I1, I2
     - 1.0 mA each
     - IREF times rsil over rppd
     - Nx = 1 mirror reference
   * - I2S + I2D
     - 0.20 mA, split by the code
     - IREF times rsil over rppd
     - replicas up to 0.3 V below VCC
   * - I3
     - 1.333 mA
     - IREF (PTAT)
     - Nx = 1 mirror reference

The generator prints, for every code, the law's alpha, the DAC's alpha, the rounding error and
each unit's mismatch sigma. With 400 fingers the rounding error is at most 0.039 dB, and the
smallest unit (4 fingers) has an estimated sigma of 2.4 %.

Results
~~~~~~~

These come from the DAC's own benches (``benches/blocks/trim_dac_*.sp``, run with
``scripts/spice_run.py``), schematic. The loop rows come from ``signoff sim`` with
``--samples 0``. The codes bench holds I2S and I2D at 0.3 V below VCC and takes the temperature
factors at the corner's process.

.. list-table:: Codes bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - alpha at code 0 / code 31
     - 0.2119 / 0.9693
     - 0.2114 / 0.9696
     - 0.2125 / 0.9691
   * - largest alpha error against the law, 27, -40 and 85 C
     - 0.113 dB
     - 0.094 dB
     - 0.117 dB
   * - smallest step of alpha
     - 0.361 dB
     - 0.362 dB
     - 0.361 dB
   * - I2S + I2D over the codes
     - 198.0 to 197.1 uA
     - 126.0 to 125.6 uA
     - 265.9 to 264.2 uA
   * - I1 / I2S + I2D / I3 at 27 C
     - 992 / 197.1 / 1319 uA
     - 1016 / 201.3 / 1304 uA
     - 959 / 190.8 / 1334 uA
   * - I1 factor at -40 C / 85 C
     - 0.623 / 1.391
     - 0.623 / 1.390
     - 0.625 / 1.390
   * - I2S + I2D factor at -40 C / 85 C
     - 0.625 / 1.385
     - 0.624 / 1.385
     - 0.626 / 1.384
   * - I3 factor at -40 C / 85 C (PTAT 0.777 / 1.193)
     - 0.777 / 1.192
     - 0.776 / 1.193
     - 0.778 / 1.191
   * - VCC current at code 31, of which the DAC's own
     - 4.11 mA, 0.61 mA
     - 2.82 mA, 0.42 mA
     - 5.31 mA, 0.79 mA

Every code steps up at every corner and temperature, and every switch gate follows the code.
The alpha error is largest at code 0, where the signal-side units sit about 50 mV higher on
their drains than the dump-side units, because the two sum cascodes carry different currents.

.. list-table:: Other benches, schematic
   :header-rows: 1

   * - Bench
     - Figure
     - Result
   * - loop (sign-off)
     - overshoot after a 2 % IREF step, five corners
     - 0 %
   * - loop (sign-off)
     - settling to 1 % of the step, five corners
     - 0.65 to 0.87 us
   * - startup (sign-off)
     - settling after IREF arrives at 30 us, supplies ramped in 10 us, tt / slow_cold / fast_hot
     - 10.4 / 15.9 / 6.7 us
   * - startup (sign-off)
     - final error against the operating point
     - below 0.001 %
   * - powerup
     - outputs with IREF absent, tt, slow_cold, fast_cold, fast_hot
     - at most 0.06 uA
   * - powerup
     - largest LV and HV voltage, same corners
     - VDD (1.32 V at the fast corners), 2.40 V
   * - output
     - I2S, I2D from 1.2 V to 0.3 V below VCC, codes 0 and 31, tt / slow_cold / fast_hot
     - 0.93 / 0.91 / 1.24 %, alpha 0.006 / 0.001 / 0.019 dB
   * - output
     - I1, I2, I3 from 0.75 to 1.0 V, tt / slow_cold / fast_hot
     - 0.21 / 0.20 / 0.24 %
   * - step
     - one-code step, settled to half a step of alpha, tt / slow_cold / fast_hot
     - 36.3 / 49.4 / 33.1 ns
   * - step
     - full-range jump, settled to 1 % of alpha, same corners
     - 96.4 / 113.9 / 91.0 ns

The step bench steps the code through 0, 1, 2, 15, 16, 15, 30, 31, 30, 0, 31 and 0, 300 ns a
code, and takes the largest voltage across two terminals of every MOS over the whole run. Its
largest LV voltage is a unit switch's gate, within 3 mV of the decoder's rail at every corner.
These figures and the settling above come from runs of the final decoder (switch drivers at
level 4 and for the top bit, ``scripts/spice_run.py``, schematic, 2026-12-21). The startup
settling is the same with the former LV decoder (10.4 us at tt, scratch run), so the former
figure of 2.0 to 3.3 us predates later changes of the DAC.

.. list-table:: Step bench at the five corners, schematic
   :header-rows: 1

   * - Corner
     - Largest LV voltage
     - Largest HV voltage
     - One-code settling
     - Full-range settling
   * - tt
     - 1.193 V (``xdump_13b``)
     - 2.000 V
     - 36.3 ns
     - 96.4 ns
   * - slow_hot
     - 1.091 V (``xsignal_03b``)
     - 1.759 V
     - 42.9 ns
     - 95.9 ns
   * - slow_cold
     - 1.090 V (``xsignal_03b``)
     - 1.992 V
     - 49.4 ns
     - 113.9 ns
   * - fast_cold
     - 1.312 V (``xsignal_31a``)
     - 2.238 V
     - 40.5 ns
     - 108.6 ns
   * - fast_hot
     - 1.308 V (``xsignal_31a``)
     - 2.038 V
     - 33.1 ns
     - 91.0 ns

The loop rows are the project's own: overshoot at most 10 % (a phase margin near 60 degrees or
more), loop settling within 5 us, start-up settling within 20 us and a final error within 1 %.
Run them with ``signoff sim signoff/spotnoise.toml dac_loop --corner C`` and ``dac_startup``.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

* The first cut's LV row (1.376 V at fast_hot) came from the OR gates' series PMOS. During the
  1 ns VDD ramp the node between them charged to VDD, the outer device then turned off, and the
  rising gate pushed the floating node 56 mV above VDD. A stack node floats whenever both of its
  devices are off, so the same happens on code edges: the AND gates' nMOS stack fell to
  -0.24 V on a 30 to 0 step (step bench, tt), 1.36 V across the upper device. Every stack node
  is now driven while its outer device is off, by a small device of the opposite type on the
  outer input. With the 10 us ramps the power-up reaches exactly VDD at every corner. The
  keepers were dropped when the decoder moved to HV devices (below), whose stack nodes may
  float.
* Analog start-up, once IREF arrived, coupled into the switch gates and lifted a decoder output
  36 uV above VDD (powerup bench, fast_hot, 1.32004 V). The decoder now runs from its own rail,
  fed from VDD through 1 kohm of rppd and loaded by 130 kohm of rhigh, so that it sits about
  10 mV below VDD, with a MIM capacitor for its edges.
* Units of 0.4 um by 2 um ran in weak inversion with an output conductance of 0.44 / V, so the
  code-0 share read 3 % high (alpha 0.2155 against 0.21, +0.22 dB, codes bench, tt). The units
  are now 8 um long, and the steering mirrors 2 um long, which brought the error to about
  0.1 dB and the spread of I2S + I2D over the codes from 1.9 % to 0.7 %.
* Code steps lifted decoder nodes above the rail (step bench, schematic: 1.424 V at fast_hot and
  1.329 V at tt, against 1.32 V). The worst node was the NOR output of ``xlevel2_01`` when both
  of its inputs rose together (16 to 15 at fast_hot, 0 to 31 at tt). Its two series PMOS turned
  off before either nMOS conducted, and their channel charge and gate-drain coupling lifted the
  node 125 mV above the rail at fast_hot. Every LV gate did the same by 0.05 to 0.14 V, and a
  gate's fanout coupled back into its input (``bit_4`` fell to -0.12 V while held low at
  fast_hot). Every node would have had to stay within 14 mV of its rails at fast_hot. The
  decoder is now in HV devices, which leaves the switch gates as the only LV devices on its
  nodes. Static HV gates still lifted a switch gate 82 mV above the rail (a scratch copy of the
  step bench with 100 ns a code, not committed, fast_hot, 1.388 V), and 50 fF on each dump gate
  brought that only to 1.327 V. The switch drivers described above release each pull-up only
  after the pull-down tree of its own output conducts, and the step bench now reads the rail
  itself as its largest LV voltage (table above).
* With the new decoder the whole circuit reads the same figures as the sign-off run
  (``signoff sim``, extracted core): the trim bench gives 17.877 dB at code 26 and a range of
  7.10 dB at tt, and 17.953 dB at code 13 and 8.77 dB at fast_hot. The soa bench at fast_hot
  gives 1.3199 V on the LV devices (the output stage's, at VDD), 2.3995 V on the HV devices and
  a Vce of 1.509 V. The codes bench at tt finds no decoder error and no backward step, its 32
  alphas agree with the former decoder's within 3e-6 (a scratch copy of the bench on the former
  netlist), and VDD draws 12.0 uA at code 31 instead of 10.0 uA.
* Two other mends were rejected. A rail 8 % below VDD (1 kohm against 11.5 kohm of rppd) held
  1.284 V at fast_hot, but took 0.5 % off I2S + I2D at slow_cold, because the switches lost
  gate drive (scratch step deck). Cross-coupled PMOS loads on the switch drivers held 1.314 V at
  fast_hot and 1.318 V at fast_cold, but the DAC's operating point failed at fast_hot (dynamic
  and true gmin stepping, source stepping and the transient operating point) in five of seven
  variants, so the drivers now take the late complement from a gate of their own instead.
* A fast edge on ``bit_4_bar`` from a wide first buffer coupled through 31 trees into the held
  switch gates and lifted them 13 mV above the rail (1.3199 V at fast_cold, scratch step deck).
  The top bit's first buffer is now the plain inverter, and only its second one is wide.

Known limits
------------

* The HV decoder is slower and less balanced than the LV decoder it replaced. With its drivers
  at a fifth level, a switch gate settled up to 18 ns after a code edge at tt and 40 ns at
  slow_cold, and on steps between 15 and 16 the top bit reached the drivers before the level-4
  outputs, so 7 units on each such step at tt (up to 12 of them at slow_cold) toggled for up to
  12 ns (26 ns at slow_cold) before they settled (scratch step deck). The same race between
  ``top`` and the level-4 drivers is expected in the final decoder, whose unit count on wrong
  sides was not measured. Top-bit lines with unequal edges should remove these glitches, and
  were not tried. The trim search waits 10 us after every code step.
* A full-range code jump opens both switches of a unit for a moment, so the steering sum dips by up to
  28 % at tt and 44 % at the slow corners for a few nanoseconds (step bench of the second build
  step, where the sum was I2S + I2D; not measured again with IS and ID).
* The operating point of the DAC does not converge by plain Newton from a cold start. A chain of
  five of the kit's minimum inverters already returns NaN, so the decoder is the cause. With
  gmin stepping off, source stepping converges at tt, and the codes bench at slow_cold needs
  dynamic gmin stepping at some points of its sweeps, which makes it run for about 30 minutes.
* The output stage's LV devices see VDD itself, 1.32 V at the fast corners, so any overshoot of
  the supply ramp reaches the limit.
* The soa bench's power-up transients run for 20 us, over the 10 us supply ramps and the start of
  the DAC. The code is held during them, so code steps are checked only by the DAC's step
  bench.
