Design review
=============

Before any design work, the plan of spotnoise was read against the requirements alone, and
concrete cases were worked through it by hand from the kit's model cards. Nothing was simulated,
so the figures of the cases are estimates. A second reading of the revised plan added the cases
C1 to C4, a reading of the plan after the first cut, with its sweep and a quick check of the
split, added D1 to D5, and a reading of the plan that moved the steering into the output stage
added E1 to E5 and H1. Each case below is kept with the fix that the design carries and the bench or run that
shows it. A case marked *not yet covered* belongs to a part that is not built yet and stays on
the pending list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 30 17

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At 2.2 to 4.5 mA the first two stages sit near the peak of fT, so gain barely moves
       with current and the trim range shrinks to a few dB.
     - blocks trim range
     - The first cut trimmed the stage current from 1 to 6 mA. The trim now steers stage 2's
       collector current between a signal and a dump cascode (D1), and the stage currents
       are fixed.
     - ``make sweep`` (design notes), trim bench ``range_db``
   * - R2
     - The ENR slope against log current changes along the codes, so one current ratio
       per step gives uneven steps.
     - blocks trim step
     - The code law is fitted to the swept curves at all five corners as 31 individually
       sized MOS thermometer units, each steered to the signal or the dump side.
     - trim bench ``max_step_db``, ``min_step_db``, mismatch samples
   * - R3
     - In the cold state the off collector is nearly lossless behind the attenuator, so
       worst-phase \|S22\| rises above -8 dB.
     - blocks s22_off
     - A resistive collector load through a MIM capacitor, present in both states, keeps
       the reflection behind the attenuator under 0.5.
     - sparam bench, both states, every code
   * - R4
     - An attenuator in rsil moves by 3100 ppm/K, which spoils its match at the
       temperature ends.
     - risks s22
     - The pi attenuator is rppd (170 ppm/K). The spread of the rsil termination is
       absorbed by the trim.
     - sparam bench at every corner
   * - R5
     - Stage 2's noise leaks into the pad along a shared VCC in the cold state.
     - blocks tcold
     - Each choke has its own MIM decoupling at its VCC end and a series resistor to the
       shared VCC.
     - cold bench, VCC through 0.2 ohm
   * - R6
     - 25 dB of isolation against T_hot at fast_hot leaves T_cold near 590 K.
     - risks tcold
     - The output stage is designed for an on-to-off ratio of at least 32 dB over every
       path.
     - cold bench at every corner
   * - R7
     - A Y-factor target loaded once at 27 C, or words that still hold the receiver's
       noise, stop the trim search at the wrong code.
     - production trim
     - The search takes powers with the receiver's noise removed and a target loaded for
       the die temperature. The logic bench has cases for both, and waits for the
       real-number model.
     - logic bench (pending)
   * - R8
     - A model that cascades available gains reads up to 0.75 dB above the noise
       delivered into 50 ohm.
     - risks model agreement
     - The model's output block will use transducer gain and delivered noise. *Not yet
       covered*: the model is not built.
     - model bench (pending)
   * - R9
     - A signed error of -0.8 dB passes a 0.5 dB maximum.
     - risks model agreement
     - The error is printed as an absolute value with both figures beside it.
     - unit test of ``abs_error_db`` in both orders
   * - R10
     - A cascade of cascodes has so little reverse gain that its mu is about 1/\|S22\|,
       which hides an oscillation at an inner node.
     - risks every row
     - Each stage is also held as its own two-port to mu of at least 1.1, and a 1 ps kick
       into every inner node must decay.
     - stability bench per stage, kick bench
   * - R11
     - At fast_hot the output cascode device on Nx = 4 reaches 125 C.
     - risks fast_hot rows
     - The output stage uses Nx = 6 devices.
     - soa bench ``tj_max_c``
   * - R12
     - LV PMOS outputs near VCC and a fixed cascode base break device limits in the cold
       state and at the EN edge.
     - breaks device limits
     - HV PMOS DAC outputs, nMOS code switches on the VSS side, and a cascode base that
       drops in the cold state.
     - soa bench in both states and at power-up with IREF absent
   * - R13
     - Any code step set by an HBT ratio is non-monotonic under mismatch.
     - risks mismatch rows
     - Every ratio that sets a code step is MOS, and the output stage is on Nx = 6.
     - the four mismatch rows
   * - R14
     - At slow_hot each stage loses about 1.1 dB from 150 to 170 GHz.
     - risks enr_band
     - The interstage networks are tuned for a flat band at the trimmed current, with a
       resistor across each choke.
     - trim bench ``enr_band_min_db``
   * - R15
     - The power budget left out the mirror references.
     - minor
     - The budget counts them.
     - power bench
   * - C1
     - HBT mirror mismatch moves ENR by about 1.6 dB (one sigma), more than the trim range
       leaves spare at slow_hot and fast_cold.
     - risks enr_150 at the ends
     - Still open. Each stage current must be regulated (for example against its VCC
       series resistor) to hold the mismatch to 0.8 dB of ENR. Until then the row stands
       on the pending list.
     - project row ``enr_150_mismatch_ends`` (ten samples at slow_hot and fast_cold)
   * - C2
     - Trimming by ratio with the model's T_cold ignores the part's own match, so a
       process-shifted part can land 0.3 dB outside the window.
     - risks production trim
     - The trim search and the model must bound T_cold's process spread and trim by
       ratio with the typical model's target. *Not yet covered*: neither is built.
     - model bench (pending)
   * - C3
     - The trim search has no handshake with the tester, so a power word can mix the two
       states.
     - risks production trim
     - The search holds EN and CODE from a request to a single valid reply, with a
       settling time of ``SETTLE_CYCLES`` (1000 cycles, 10 us) before the request, where
       averaging starts. The logic bench checks both in every cycle, and waits for the
       real-number model.
     - logic bench (pending)
   * - C4
     - Rows that must hold on the extracted core can be met with the schematic core.
     - risks tcold, s22, enr
     - Once output_core is drawn, the whole-circuit trim, cold and sparam benches run with
       its extracted netlist at every corner, and those five rows are judged there alone.
       *Not yet covered*: the layout is not drawn.
     - layout of output_core (pending)
   * - D1
     - Steering stage 2 by splitting its common-emitter device gives raw steps of 4.2 to
       6.6 dB an octave of alpha that differ between corners, so slow_hot has about 8.9 dB
       of range.
     - blocks trim_range
     - The common-emitter device stays whole and two cascodes share its collector, their
       split set by replicas fed from the DAC. The split was swept against alpha at all
       five corners before the law was fitted.
     - ``make sweep`` (design notes), trim bench ``range_db`` and ``max_step_db``
   * - D2
     - With a PTAT reference alone, the code-31 spread between slow_hot and fast_cold stays
       near 13 dB, so fast_cold reads above the target at code 0.
     - blocks enr_150 at fast_cold
     - The currents of stages 1 and 2 follow a PTAT reference times an rsil to rppd ratio
       (about T squared). The shaper's loop has its own stability and start-up benches.
     - sweep at five corners, trim bench at fast_cold, shaper loop and start-up rows
   * - D3
     - A dump device with its collector on the feed sees 2.1 to 2.3 V, and with no current
       at code 31 its base floats.
     - blocks soa_vce
     - The dump path is a cascode over the shared collector, and code 31 leaves it about 3 %
       of the current.
     - soa bench at both code ends, both states and power-up
   * - D4
     - Splitting the common-emitter device costs 2.8 to 5.7 dB at the top codes and 2.5 to
       3 mA an emitter.
     - blocks enr_150 at slow_hot
     - The device stays whole. The dump cascode's cost at alpha 0.97 is measured against a
       chain without it.
     - sweep at slow_hot, trim bench at slow_hot
   * - D5
     - One npn13G2 instance draws 10 % of area, so a single signal mirror moves alpha by
       14 %.
     - risks the mismatch rows
     - The steering cascodes and their replicas are built of separate Nx = 1 instances.
     - trim bench mismatch samples at tt, slow_hot and fast_cold
   * - E1
     - The fast corners move about 1.4 times more ENR an octave of alpha than the slow ones,
       because wcs's larger Cje, transit time and base resistance soften the RF split, so
       steps of at most 0.5 dB at the fast corners leave the slow corners under 10 dB of
       range.
     - blocks trim_range at the slow corners, risks trim_step
     - The steering cascodes are two-emitter devices, which halve their emitter and base
       resistance against one-emitter devices, with 1.2 pF on each base. The code law is
       fitted to the swept ENR of all five corners, with the largest step held at 0.46 dB
       at every code, and the code-0 alpha (0.146) follows from it. The slope ratio stayed
       at 1.42, above the 1.3 of the plan.
     - ``make sweep`` (dB an octave and RF share in the design notes), trim bench
       ``range_db`` and ``max_step_db`` at every corner
   * - E2
     - Networks centred on the slow corners and a lower current density cannot shrink the
       spread between slow_hot and fast_hot while lifting slow_hot.
     - binds no longer with three stages
     - The four-stage plan that it was found in was dropped. With three stages the spread
       at alpha 0.97 is 10.1 dB, which the law's 31 steps cover.
     - ``make sweep``, spread printed by the script
   * - E3
     - A fourth stage adds about 0.8 dB of tilt, so slow_hot's 170 GHz edge falls near
       14.8 dB when 150 GHz reads 17.75 dB.
     - binds no longer with three stages
     - The four-stage plan was dropped. The three-stage networks were tuned on the extracted
       core with the band edges held within 2.2 dB of 150 GHz at tt and the fast corners.
     - trim bench ``enr_band_min_db`` and ``enr_band_min_ghz`` at every corner
   * - E4
     - The on-to-off ratio compares transmissions, so the leakage at the pad is the hot
       noise at code 31 divided by the ratio, not the upstream noise.
     - risks tcold at fast_hot
     - The drawn core's ratio is taken at code 31 (alpha 0.97), and T_cold is judged on the
       cold bench at code 31 at every corner.
     - ``signoff run signoff/output_core.toml`` row ``on_off_ratio``, cold bench
   * - E5
     - With IS and ID raising the cascode bases, IREF arriving after the supplies lets the
       common-emitter device conduct before either base is up, and a cascode with its base
       still rising holds about 2.2 V.
     - breaks soa_vce
     - I3's output in the DAC is held off by a release switch until the PTAT line has
       charged a timing capacitor, so I3 arrives 1.5 to 2.8 us after IS and ID, and a
       divider from the feed holds the shared emitter node while nothing conducts.
     - dac_startup row ``dac_startup_i3_order``, soa bench with IREF arriving after the
       supplies at both code ends
   * - H1
     - Stage 1's common-emitter device was forward-biased by 0.05 to 0.19 V at its
       base-collector junction at tt and the slow corners, because the cascode base sat at
       0.78 times VCC and the feed resistor drops 0.26 V at 2.2 V.
     - costs gain at the slow corners
     - The gain stages' cascode bases sit at 0.90 times VCC, and the output stage's shared
       emitter node sits above the common-emitter device's base by the replica diode and
       resistor.
     - soa bench row ``soa_headroom`` (largest base-collector voltage of the three
       common-emitter devices, at most 0 V)
   * - M1
     - The shipped model parameter set was not remade after the output stage changed, and read
       0.65 dB off the transistors at tt.
     - breaks model_agreement
     - Set remade by ``make model-parameters``, which stamps its commit.
     - model bench row ``model_committed``
   * - S1
     - With VCC up and VDD at 0 V, I3 biases the output stage while the cascode bases
       stay low.
     - breaks soa_vce
     - The Ports tables require VDD no later than VCC.
     - none; the soa bench ramps both supplies together

A fourth stage was tried on a scratch copy of the chain before this design and dropped. It reached
18.2 dB at slow_hot at alpha 0.97, but no network set out of 1,020 held its band (the best band
edge, 2.87 dB below 150 GHz, left slow_hot at 16.6 dB), its spread to fast_hot grew to 14.4 dB,
and the chain peaked at 41 dB of S21 near 50 GHz. The design keeps the specification's three
stages.
