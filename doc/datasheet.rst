spotnoise datasheet
===================

spotnoise is a switchable D-band noise source, a hard macro for the IHP SG13G2 kit. You place it
beside a receiver on the same die and use it to measure the receiver's noise figure by the
Y-factor method, on the tester and in the field. In the hot state (EN at 1) it delivers the
amplified noise of a 10 ohm termination to its RF pad, and in the cold state (EN at 0) the output
stage is switched off and the pad sees a matched, nearly thermal source. A five-bit code sets the
excess noise ratio (ENR), which you trim to 18 dB at 150 GHz once on the tester.

The noise comes from a three-stage npn13G2 cascode amplifier whose first stage is terminated in
10 ohm. The output stage divides its current between a signal cascode and a dump cascode, and a
bias DAC sets the signal share from CODE[4:0], so ENR rises with the code. A resistive load with a pi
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
     - EN inverter and the DAC's decoder (the chip's core supply). Bring VDD up no later than
       VCC, and remove it no earlier. With VCC up and VDD at 0 V, the output stage's cascodes
       exceed their 1.6 V rating.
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
(``.ci/run`` at commit 785ee67, ``signoff run signoff/spotnoise.toml``), which simulates the whole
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
     - 27
     - 31, not found
     - 31, not found
     - 20
     - 17
   * - ENR at 150 GHz, trimmed
     - 17.5 to 18.5 dB
     - 17.79
     - 14.12
     - 14.98
     - 18.19
     - 17.77
   * - Lowest ENR from 130 to 170 GHz, trimmed
     - at least 15 dB
     - 16.52
     - 11.10
     - 14.10
     - 16.47
     - 16.20
   * - Frequency of the lowest ENR
     - 
     - 130 GHz
     - 170 GHz
     - 170 GHz
     - 130 GHz
     - 130 GHz
   * - ENR flatness from 130 to 170 GHz (stretch)
     - at most 4 dB
     - 1.78
     - 3.37
     - 0.97
     - 4.21
     - 2.92
   * - Trim range, code 31 less code 0
     - at least 10 dB
     - 12.15
     - 10.07
     - 10.47
     - 14.01
     - 13.85
   * - Smallest step
     - at least 0 dB
     - 0.37
     - 0.30
     - 0.32
     - 0.43
     - 0.42
   * - Largest step
     - at most 0.5 dB
     - 0.48
     - 0.43
     - 0.46
     - 0.47
     - 0.46
   * - Y at 150 GHz, trimmed
     - at least 14.6 dB
     - 17.83
     - 13.52
     - 16.23
     - 19.28
     - 16.99
   * - Off-state noise temperature, code 31
     - at most 580 K
     - 298.0
     - 354.8
     - 231.0
     - 231.6
     - 356.3
   * - \|S22\| on, every code
     - at most -8 dB (stretch -12 dB)
     - -13.23
     - -12.95
     - -12.76
     - -14.14
     - -13.94
   * - \|S22\| off, every code
     - at most -8 dB (stretch -12 dB)
     - -14.57
     - -14.07
     - -13.84
     - -15.17
     - -15.09
   * - mu of the amplifier, both states, 1 to 300 GHz
     - above 1
     - 1.153
     - 1.155
     - 1.155
     - 1.152
     - 1.152
   * - Real-number model against the transistors
     - within 0.5 dB
     - 0.038
     - 0.039
     - 0.012
     - 0.041
     - 0.050
   * - Ringing 500 ps after a 1 ps kick (project's row)
     - at most 0.1 of the first swing
     - 0.042
     - 0.037
     - 0.039
     - 0.078
     - 0.046

ENR, range and steps are in dB at 150 GHz, and \|S22\| is the highest from 130 to 170 GHz over
all 32 codes. The model row gives the difference of ENR at 150 GHz at the model's trimmed code,
with a parameter set that the model bench makes at each corner. The shipped set (tt, 27 C) trims
to code 27 at 17.76 dB, 0.038 dB from the transistors (``make model CORNER=tt`` at commit
903726a, extracted output core).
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
     - 77.0 mW
   * - ENR at 150 GHz, trimmed, ten tt mismatch samples
     - 17.5 to 18.5 dB
     - 17.70 to 18.15 dB
   * - Trim range, ten tt mismatch samples
     - at least 10 dB
     - 11.26 to 14.35 dB
   * - Steps, ten tt mismatch samples
     - 0 to 0.5 dB
     - 0.33 to 0.4999 dB, and 0.5004 dB in sample 6
   * - ENR at 150 GHz, trimmed, ten mismatch samples at slow_hot and fast_cold
     - 17.5 to 18.5 dB
     - 17.80 to 18.21 dB at fast_cold; no slow_hot sample trims (12.81 to 14.14 dB at code 31)
   * - On-to-off ratio of the output core's transmission to the pad, code 31 (project's row)
     - at least 32 dB
     - 32.96 dB at slow_hot (``signoff run signoff/output_core.toml``)

Rows not met
~~~~~~~~~~~~

These rows are open on the project's pending list. The ENR and Y rows at the slow corners miss
for lack of gain at 150 GHz: at code 31 ENR reaches 14.12 dB at slow_hot and 14.98 dB at
slow_cold, against the 17.75 dB that the trim needs.

- ENR at 150 GHz, trimmed: no code reaches the window at slow_hot (14.12 dB at code 31) and
  slow_cold (14.98 dB).
- Lowest ENR from 130 to 170 GHz: 11.10 dB at slow_hot and 14.10 dB at slow_cold.
- Y at 150 GHz: 13.52 dB at slow_hot, against 14.6 dB.
- Largest step with mismatch: 0.5004 dB in one tt sample of ten, against 0.5 dB.
- ENR at 150 GHz with mismatch at slow_hot: no sample trims, as at the nominal slow_hot.

The ENR flatness stretch goal is missed at fast_cold (4.21 dB against 4 dB). At the crossings
of slow HBTs with either corner of the passives, ENR at 150 GHz reaches only 13.5 to 13.6 dB at
the top code, and with fast passives at 85 C the span from code 0 to code 31 on the sweep deck is
9.56 dB (design notes, Crossings).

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
trimmed window of 17.5 to 18.5 dB. Each step is between 0.30 and 0.48 dB, so the first code at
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
at 27 C, on the whole circuit with the extracted core (``make temperature`` at commit 734c9d0, run on 2026-12-24,
one noise point a temperature, data in ``doc/temperature.csv``). The tt column uses the typical
corner, slow uses the process, supply and passives of slow_hot, and fast those of fast_cold.

.. list-table:: ENR at 150 GHz (dB) at the code trimmed at 27 C, extracted
   :header-rows: 1

   * - Die temperature
     - tt, code 27
     - slow, code 31 (not trimmed)
     - fast, code 18
   * - -40 C
     - 17.32
     - 14.98
     - 17.28
   * - 0 C
     - 17.73
     - 15.09
     - 17.90
   * - 27 C
     - 17.79
     - 14.96
     - 18.12
   * - 55 C
     - 17.72
     - 14.65
     - 18.22
   * - 85 C
     - 17.49
     - 14.12
     - 18.22

At tt the trimmed part stays within 17.5 to 18.5 dB from 0 to 55 C and reads 17.49 dB at 85 C
and 17.32 dB at -40 C. At the fast process ENR rises by 0.94 dB from -40 to 85 C and falls below
the window at -40 C. No code reaches 17.75 dB at 27 C with the slow process, so that column is
at code 31. When you use
the source at a die temperature far from that of the trim, take its ENR from this table rather
than the nominal 18 dB, or trim again at the temperature of use. The 27 C points agree with the
trim bench's own figures at the same code within 0.01 dB, which ``make temperature`` checks.

Layout
------

.. image:: output_core_layout.png
   :alt: drawn output_core

output_core is drawn. The picture comes from ``make layout``, which writes the core's GDS, and
every figure above marked extracted simulates the capacitance extracted from it. The core
measures 132.3 um by 174.2 um and passes DRC and LVS in the sign-off run of the drawn core
(``signoff run signoff/output_core.toml``).
The other blocks are not drawn yet and are simulated from their schematics with estimated wire
capacitance.
