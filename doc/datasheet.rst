spotnoise datasheet
===================

spotnoise is a switchable D-band noise source, a hard macro for the IHP SG13G2 kit. You place it
beside a receiver on the same die and use it to measure the receiver's noise figure by the
Y-factor method, on the tester and in the field. In the hot state (EN at 1) it delivers the
amplified noise of a 10 ohm termination to its RF pad, and in the cold state (EN at 0) the output
stage is switched off and the pad sees a matched, nearly thermal source. A five-bit code sets the
excess noise ratio (ENR), which you trim to 18 dB at 150 GHz once on the tester.

The noise comes from a three-stage npn13G2 cascode amplifier whose first stage is terminated in
10 ohm. Stage 2 divides its current between a signal cascode and a dump cascode, and a bias DAC
sets the signal share from CODE[4:0], so ENR rises with the code. A resistive load with a pi
attenuator holds the output match in both states. Every bias follows IREF, so the noise tracks
the reference current that you supply.

Ports
-----

.. list-table:: spotnoise ports
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Function
   * - VCC
     - supply
     - 2.2 to 2.4 V
     - RF stages, mirrors and DAC outputs
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - EN inverter and the DAC's decoder (the chip's core supply)
   * - VSS
     - ground
     -
     - common ground and substrate
   * - IREF
     - current input
     - 50 uA at 27 C, proportional to absolute temperature (38.8 uA at -40 C, 59.7 uA at 85 C)
     - the constant-gm reference of the chip's bias generator, with at least 1 Mohm of output
       resistance
   * - EN
     - logic input, VDD levels
     -
     - 1 hot (on), 0 cold (off)
   * - CODE[4:0]
     - logic input, VDD levels
     - 0 to 31
     - trim code, 0 gives the lowest ENR
   * - RFOUT
     - RF output
     - 50 ohm
     - the GSG pad at the chip's edge

Operation
---------

Drive CODE with the stored trim code and switch EN to take the two noise powers of a Y-factor
measurement. ENR is the hot state's noise temperature in excess of 290 K, as a ratio to 290 K,
taken at the pad into a matched load. The cold state delivers a noise temperature close to the die temperature,
so your receiver's noise figure follows from the two powers, the trimmed ENR and the die
temperature. Hold IREF at its nominal value, because ENR moves with the bias currents.

How to trim
-----------

The trim search steps CODE upwards from 0 and stops at the first code whose hot-to-cold ratio
meets a target loaded by the tester. The target depends on the die temperature during the trim.
The `Trim procedure <trim_procedure.rst>`_ (sections Search, Target for the die temperature and
Results) tells you how to set the target, run the search, read its flags and store the code. The
code that it finds is the one used for the results below, the first code whose ENR at 150 GHz
reaches 17.75 dB.

Results
-------

Every figure in this section comes from the sign-off run of 2026-12-21 on a clean clone
(``.ci/run`` at commit 9453cc0, ``signoff run signoff/spotnoise.toml``), which simulates the whole
circuit with the extracted output_core and the other blocks from their schematics. The trimmed
code is the first code whose ENR at 150 GHz reaches 17.75 dB. Where no code reaches it, the
figures are at code 31. The limits are the specification's unless a row says otherwise, and the
slow corners miss the ENR rows (see Rows not met).

.. list-table:: Results at the five corners, extracted core, sign-off run of 2026-12-21
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - Trimmed code
     - first code at 17.75 dB or above
     - 26
     - 31, not found
     - 31, not found
     - 18
     - 13
   * - ENR at 150 GHz, trimmed
     - 17.5 to 18.5 dB
     - 17.81
     - 14.68
     - 14.94
     - 17.91
     - 17.91
   * - Lowest ENR from 130 to 170 GHz, trimmed
     - at least 15 dB
     - 15.84
     - 12.51
     - 13.10
     - 15.84
     - 16.04
   * - ENR flatness from 130 to 170 GHz (stretch)
     - at most 4 dB
     - 3.06
     - 2.17
     - 2.23
     - 5.15
     - 3.89
   * - Trim range, code 31 less code 0
     - at least 10 dB
     - 7.07
     - 4.43
     - 5.53
     - 9.33
     - 8.76
   * - Smallest step
     - at least 0 dB
     - 0.17
     - 0.10
     - 0.13
     - 0.22
     - 0.24
   * - Largest step
     - at most 0.5 dB
     - 0.30
     - 0.29
     - 0.26
     - 0.35
     - 0.32
   * - Y at 150 GHz, trimmed
     - at least 14.6 dB
     - 17.88
     - 14.06
     - 16.18
     - 19.07
     - 17.22
   * - Off-state noise temperature, code 31
     - at most 580 K
     - 292.1
     - 349.0
     - 227.5
     - 226.3
     - 347.2
   * - \|S22\| on, every code
     - at most -8 dB (stretch -12 dB)
     - -10.60
     - -10.45
     - -10.32
     - -10.59
     - -10.64
   * - \|S22\| off, every code
     - at most -8 dB (stretch -12 dB)
     - -11.09
     - -10.95
     - -10.85
     - -10.38
     - -10.32
   * - mu of the amplifier, both states, 1 to 300 GHz
     - above 1
     - 1.110
     - 1.110
     - 1.110
     - 1.110
     - 1.110
   * - Real-number model against the transistors
     - within 0.5 dB
     - 0.063
     - 0.013
     - 0.008
     - 0.126
     - 0.027
   * - Ringing 500 ps after a 1 ps kick (project's row)
     - at most 0.1 of the first swing
     - 0.093
     - 0.090
     - 0.090
     - 0.096
     - 0.094

ENR, range and steps are in dB at 150 GHz, and \|S22\| is the highest from 130 to 170 GHz over
all 32 codes. The model row gives the difference of ENR at 150 GHz at the model's trimmed code.
The corners are tt (2.3 V, 27 C), slow_hot and slow_cold (2.2 V, slow process and passives, 85 C
and -40 C) and fast_cold and fast_hot (2.4 V, fast process and passives, -40 C and 85 C). VDD is
1.2, 1.08 and 1.32 V in the same order.

.. list-table:: Other results of the same run
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - On-state power at code 31, tt
     - at most 90 mW
     - 61.0 mW
   * - ENR at 150 GHz, trimmed, ten tt mismatch samples
     - 17.5 to 18.5 dB
     - 17.81 to 18.01 dB, and 17.41 dB in sample 10 at code 31
   * - Trim range, ten tt mismatch samples
     - at least 10 dB
     - 6.40 to 8.23 dB
   * - Steps, ten tt mismatch samples
     - 0 to 0.5 dB
     - 0.16 to 0.33 dB
   * - ENR at 150 GHz, trimmed, ten mismatch samples at slow_hot and fast_cold
     - 17.5 to 18.5 dB
     - 17.81 to 18.11 dB at fast_cold, 13.42 to 15.52 dB at slow_hot
   * - On-to-off ratio of the output core's transmission to the pad (project's row)
     - at least 32 dB
     - 34.1 dB at slow_hot (``signoff run signoff/output_core.toml``)

Rows not met
~~~~~~~~~~~~

These rows are open on the project's pending list. The ENR and Y rows at the slow corners miss
for lack of gain at 150 GHz, where the chain gives about 3 dB at slow_hot against 11 dB at tt.
The trim range is short at every corner, because the signal cascode passes its share of stage
2's own shot noise, which moves ENR almost linearly with the share instead of with its square.

- ENR at 150 GHz, trimmed: no code reaches the window at slow_hot (14.68 dB at code 31) and
  slow_cold (14.94 dB).
- Lowest ENR from 130 to 170 GHz: 12.51 dB at slow_hot and 13.10 dB at slow_cold.
- Trim range: 4.43 to 9.33 dB over the corners against 10 dB, at every corner.
- Y at 150 GHz: 14.06 dB at slow_hot, against 14.6 dB.
- ENR at 150 GHz with mismatch: one tt sample of ten reaches only 17.41 dB at code 31, and no
  slow_hot sample trims.
- Trim range with mismatch: 6.40 to 8.23 dB over the ten tt samples.

The stretch goals are missed as well: \|S22\| reaches -10.32 dB against -12 dB, and the ENR
flatness is 5.15 dB at fast_cold against 4 dB. Outside the sign-off rows, stage 2's mu falls to
1.099 at one crossing of fast devices, slow passives and -40 C, against the project's own 1.1.
At the crossings of slow HBTs with either corner of the passives, ENR at 150 GHz reaches only
13.2 to 14.8 dB at the top of the trim range (design notes, Crossings).

ENR against frequency and code
------------------------------

.. image:: datasheet_enr_band.png
   :alt: ENR against frequency at the trimmed code, five corners

ENR against frequency at each corner's trimmed code (trim bench, extracted, the sign-off run of
the results table). ENR rises with frequency at tt and the fast corners, so the lowest
point of the band lies at 130 GHz.

.. image:: datasheet_enr_code.png
   :alt: ENR at 150 GHz against code, five corners

ENR at 150 GHz against the code (trim bench, extracted, the same runs). The grey band is the
trimmed window of 17.5 to 18.5 dB. Each step is between 0.10 and 0.35 dB, so the first code at
or above 17.75 dB lies inside the window.

.. image:: datasheet_s22.png
   :alt: highest |S22| over the codes against frequency, both states, five corners

\|S22\| at the pad in the on and off states, the highest over the 32 codes at each frequency
(sparam bench, extracted, the same runs). The grey line is the limit of -8 dB.

The three figures were drawn by ``scripts/plots.py`` from that run's folders. ``make
datasheet-plots`` draws them from ``signoff sim`` runs of the trim and sparam benches instead.

Temperature
-----------

A part trimmed at one die temperature keeps its code when the die warms or cools, and its ENR
moves with the temperature. The table gives ENR at 150 GHz at the code that the trim bench finds
at 27 C, on the whole circuit with the extracted core (``make temperature``, run on 2026-12-21,
one noise point a temperature, data in ``doc/temperature.csv``). The tt column uses the typical
corner, slow uses the process, supply and passives of slow_hot, and fast those of fast_cold.

.. list-table:: ENR at 150 GHz (dB) at the code trimmed at 27 C, extracted
   :header-rows: 1

   * - Die temperature
     - tt, code 26
     - slow, code 31 (not trimmed)
     - fast, code 14
   * - -40 C
     - 17.14
     - 14.94
     - 16.61
   * - 0 C
     - 17.66
     - 15.22
     - 17.43
   * - 27 C
     - 17.81
     - 15.20
     - 17.79
   * - 55 C
     - 17.84
     - 15.03
     - 18.04
   * - 85 C
     - 17.72
     - 14.68
     - 18.19

At tt the trimmed part stays within 17.5 to 18.5 dB from 0 to 85 C and reads 17.14 dB at -40 C.
At the fast process ENR rises by 1.59 dB from -40 to 85 C and leaves the window below 27 C. No
code reaches 17.75 dB at 27 C with the slow process, so that column is at code 31. When you use
the source at a die temperature far from that of the trim, take its ENR from this table rather
than the nominal 18 dB, or trim again at the temperature of use. The 27 C points agree with the
trim bench's own figures at the same code within 0.01 dB, which ``make temperature`` checks.

Layout
------

.. image:: output_core_layout.png
   :alt: drawn output_core

output_core is drawn. The picture comes from ``make layout``, which writes the core's GDS, and
every figure above marked extracted simulates the capacitance extracted from it. The core
measures 99.7 um by 146.8 um and passes DRC and LVS in the sign-off run of the drawn core
(``signoff run signoff/output_core.toml``).
The other blocks are not drawn yet and are simulated from their schematics with estimated wire
capacitance.
