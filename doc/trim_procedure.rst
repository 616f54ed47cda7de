Trim procedure
==============

spotnoise is trimmed on the tester by the trim search (``logic/trim_search.sv``), a small
synthesisable block that runs at 100 MHz on the kit's standard cells. It steps CODE from 0,
asks the tester for a cold and then a hot noise power word at each code, and stops at the first
code whose hot-to-cold ratio meets its target register. The tester measures the powers and
loads the target. The search decides, drives EN and CODE, and reports the code with one of
three flags.

Ports
-----

.. list-table:: trim_search ports
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - 100 MHz clock
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low, to be released in step with ``clk``
   * - ``start``
     - in
     - 1
     - starts a search when high for a clock cycle while ``busy`` is low
   * - ``target``
     - in
     - 16
     - ratio target, unsigned with 8 fraction bits, taken when ``start`` is seen
   * - ``request``
     - out
     - 1
     - asks for one power word at the present EN and CODE, held high until the reply
   * - ``reply_valid``
     - in
     - 1
     - high for one cycle when ``power`` holds the word that answers ``request``
   * - ``power``
     - in
     - 24
     - noise power into the 50 ohm reference, unsigned, receiver noise removed
   * - ``en``
     - out
     - 1
     - drives the macro's EN (1 hot, 0 cold)
   * - ``code``
     - out
     - 5
     - drives the macro's CODE, and holds the result when ``done`` is high
   * - ``busy``
     - out
     - 1
     - a search is running
   * - ``done``
     - out
     - 1
     - the search has ended and the flags below are valid
   * - ``found``
     - out
     - 1
     - a code from 1 to 31 meets the target
   * - ``over_range``
     - out
     - 1
     - code 0 already meets the target
   * - ``not_found``
     - out
     - 1
     - no code up to 31 meets the target

Reset clears every output, so ``en``, ``code`` and all flags are low after reset. A reset
during a search drops ``request`` at once.

.. list-table:: trim_search parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``SETTLE_CYCLES``
     - 1000
     - clock cycles from a change of EN or CODE to the request (10 us at 100 MHz)
   * - ``POWER_WIDTH``
     - 24
     - width of the power words
   * - ``TARGET_WIDTH``
     - 16
     - width of the target
   * - ``TARGET_FRACTION``
     - 8
     - fraction bits of the target

Search
------

You start a search by holding ``target`` and raising ``start`` for one clock cycle. The search
then works through the codes from 0 in this order:

#. It sets CODE and takes EN low, waits ``SETTLE_CYCLES`` cycles and raises ``request``.
#. The tester averages the cold noise power and answers with one ``reply_valid`` cycle.
   ``request`` falls in the next cycle.
#. It takes EN high, waits ``SETTLE_CYCLES`` cycles again and requests the hot power in the
   same way.
#. It forms target times cold in 16 shift-and-add cycles and compares hot, scaled by 256,
   with it. A code meets the target when hot >= target x cold.

The search stops at the first code that meets the target, or after code 31. It does not
assume that the ratio rises with the code, so a code that meets the target ends the search even
where a later code would read lower. EN is low when ``done`` rises. Each code costs two settling
times, two averaging times and 18 clock cycles for the comparison.

Handshake
---------

EN and CODE never change while ``request`` is high, so every word that the tester returns
belongs to one state and one code. The tester must follow these rules:

* Start averaging at the rising edge of ``request``, never before, because the settling time
  ends there.
* Answer each request with exactly one ``reply_valid`` cycle, in step with ``clk``. The search
  waits for the reply however long it takes and has no time-out.
* Drop a measurement whose ``request`` falls before the reply. This happens only at a reset,
  and a late reply to the dropped request would otherwise be taken as the answer to the next
  one. The search ignores ``reply_valid`` while ``request`` is low.

Settling and averaging
----------------------

``SETTLE_CYCLES`` is the time that the macro needs after an EN edge or a code step before its
delivered noise is steady. The default of 10 us is twice the 5 us that the project allows the
bias DAC's shaper loop to settle after a step of its input. The settling of the whole circuit
after a code step or an EN edge has not been simulated on transistors, so you should check the
setting against such a transient before production, and raise the parameter if needed.

Only the ratio of the words counts, so their scale is free. Choose it so that the cold word is
at least 4096 and the hot word stays below 2^24 (16 counts a kelvin gives 4800 at 300 K and
3.7 million at 230,000 K, the highest hot temperature that the design allows). Words below
zero after the receiver noise is removed must be sent as 0.

The receiver's own noise must be removed on the tester before the word is sent, because with
about 2600 K left in both words the ratio drops so far that the search runs out at code 31. The
removal amplifies the averaging error of the cold word by about (T_receiver + T_cold) / T_cold,
roughly ten times. To resolve the ratio to 0.05 dB (1.2 %), the raw cold power must therefore be
known to about 0.1 %, which takes about 10^6 independent samples, or 1 ms of averaging in a
1 GHz measurement bandwidth.

Target for the die temperature
------------------------------

The cold state delivers a noise temperature T_cold close to the die temperature, so the hot-to-
cold ratio that corresponds to the ENR target depends on the temperature of the die. Load the
target for the die temperature at which the trim is made:

   target = 1 + ENR_target x 290 K / T_cold(die temperature)

with ENR_target = 10^(17.75 / 10) = 59.57, the lower end of the trim window. Take T_cold from
the typical real-number model run at the die temperature, at the code that the model itself
trims to. The part's own T_cold is not measured against a reference, so the process spread of
T_cold at one temperature goes straight into the trimmed ENR, and must stay within 0.25 dB.
The register value is round(256 x target).

.. list-table:: Target register for three values of T_cold (arithmetic examples)
   :header-rows: 1

   * - T_cold
     - target
     - register
   * - 233.15 K
     - 75.091
     - 19223 (0x4B17)
   * - 300.0 K
     - 58.581
     - 14997 (0x3A95)
   * - 358.15 K
     - 49.232
     - 12603 (0x313B)

The shipped model (``model/spotnoise_model.sv`` with its committed tt parameter set, run in Icarus
at commit 903726a) gives these targets at its own trimmed code.

.. list-table:: Target register from the shipped model
   :header-rows: 1

   * - Die temperature
     - Model's trimmed code
     - T_cold
     - target
     - register
   * - -40 C
     - 28
     - 227.3 K
     - 76.981
     - 19707 (0x4CFB)
   * - 27 C
     - 27
     - 292.4 K
     - 60.084
     - 15382 (0x3C16)
   * - 85 C
     - 27
     - 348.7 K
     - 50.541
     - 12938 (0x328A)

The target was checked on transistors at the five corners (``make ratio-trim`` at commit 734c9d0,
2026-12-24, whole circuit with the extracted output core, ``doc/ratio_trim.csv``). Each corner's
hot-to-cold ratio at 150 GHz at every code was held to the target from a tt parameter set that
the model bench made at the corner's die temperature, whose T_cold lies within 0.5 K of the
shipped model's, and the first code to meet it was taken, as the search does.

.. list-table:: Ratio trim on transistors against the trim to 17.75 dB of ENR
   :header-rows: 1

   * - Corner
     - Model T_cold
     - Target
     - Part's T_cold at the code
     - Code by ratio
     - Code by ENR
     - ENR at the code by ratio
   * - tt, 27 C
     - 292.4 K
     - 60.08
     - 292.5 K
     - 27
     - 27
     - 17.79 dB
   * - fast_cold, -40 C
     - 226.9 K
     - 77.14
     - 229.0 K
     - 20
     - 20
     - 18.19 dB
   * - fast_hot, 85 C
     - 349.2 K
     - 50.47
     - 352.4 K
     - 18
     - 17
     - 18.22 dB
   * - slow_cold, -40 C
     - 226.9 K
     - 77.14
     - 224.7 K
     - 31, not found
     - 31, not found
     - 14.98 dB
   * - slow_hot, 85 C
     - 349.2 K
     - 50.47
     - 345.9 K
     - 31, not found
     - 31, not found
     - 14.12 dB

At tt and fast_cold the ratio picks the same code as the trim to 17.75 dB. At fast_hot the part's
T_cold lies 3.2 K (0.04 dB) above the model's, so its ratio at code 17 falls just short of the
target and the search stops one code later, at 18.22 dB, still inside the window. The slow
corners reach neither target by code 31.

The ratio test gives ENR as (T_hot - T_cold) / 290 K, where the definition of ENR uses
(T_hot - 290 K) / 290 K. For T_cold between 233 K and 358 K the two differ by at most 0.02 dB
at 17.75 dB. A register set for 27 C and used at -40 C stops about 1 dB low, so the die
temperature must be known to a few kelvin.

Results
-------

When ``done`` rises, read ``code`` and the three flags.

.. list-table:: Results and what to do
   :header-rows: 1

   * - Flag
     - ``code``
     - Action
   * - ``found``
     - 1 to 31
     - store the code
   * - ``over_range``
     - 0
     - code 0 reads at or above 17.75 dB. Work out ENR at code 0 from its two words,
       (hot / cold - 1) x T_cold / 290 K, and store code 0 if it is at most 18.5 dB. Reject the
       die otherwise.
   * - ``not_found``
     - 31
     - code 31 stays below 17.75 dB. Work out ENR at code 31 in the same way and store code 31
       if it is at least 17.5 dB. Reject the die otherwise.

The macro holds no register, and the trim search keeps the code only until the next start or
reset. Write the code into the chip's non-volatile trim store, which drives CODE in the field,
and log the flag, the die temperature and the target with it. The search does not check the
ENR window at a found code, because the steps of at most 0.5 dB keep it between 17.75 and
18.25 dB.

Verification
------------

The testbench ``benches/logic/trim_search_tb.sv`` (``make logic``, the logic bench) runs the
search around the real-number model with a tester model that averages the model's delivered
noise temperature from the request to the reply, adds and removes the receiver's noise, and
replies after a set or random latency. It checks every result against the words that the
tester returned, against the model's ratios, and against what the case was built for, and it
checks the handshake in every cycle: EN and CODE held during a request, at least
``SETTLE_CYCLES`` of settling before each request, codes in order, and one reply per request.
It prints ``failures`` and, from a reset test that counts every unknown output after the first
reset, ``unknown_outputs``.

.. list-table:: Logic bench cases
   :header-rows: 1

   * - Case
     - Expected result
   * - power-up with every input unknown, then reset
     - every output low and known
   * - nominal at 27 C, target from the model's T_cold
     - the model's first code that meets the target
   * - target just under the ratio at code 0
     - code 0, over-range
   * - target between the ratio at code 31 and every lower code
     - code 31, found
   * - target above every ratio
     - code 31, not found
   * - an early code raised above the target
     - that code, found
   * - the nominal code lowered below the target
     - the next code that meets it
   * - 2600 K of receiver noise, removed, with averaging noise
     - the nominal code
   * - 2600 K of receiver noise left in the words
     - the code that those words give (not found with the model at 27 C)
   * - replies from 1 to 20000 cycles late
     - the nominal code
   * - die at -40 C and at 85 C, each with its own target
     - the model's first code at that temperature
   * - reset while a hot reply is awaited at code 3, then a new search
     - outputs low at once, the withdrawn request unanswered, then the nominal code
   * - reset while settling, with ``start`` high in reset
     - outputs low, and the search idle after reset

The flow (``make flow``, the flow bench) takes the block through the kit's stock
OpenROAD-flow-scripts flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the
standard cells, with a 10 ns clock and a 5 % derate on cell and net delays both ways. Its
working copy is ``build/flow``. It prints the worst setup and hold slack of the final report and
the violations left by the detailed router.

.. list-table:: Flow results (flow bench, ``signoff sim`` at tt, which times both cell corners)
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - worst setup slack
     - 5.17 ns (slow corner)
     - at least 0
   * - worst hold slack
     - 0.12 ns (fast corner)
     - at least 0
   * - detailed route violations
     - 0
     - 0

The run placed about 1300 instances (taps and buffers included) in a core of 40 % utilisation
and took 5.2 minutes of CPU on two cores, most of it in the detailed router. The platform's own
routing tracks miss the cells' pin grid, which made pin access take four minutes of CPU in each
routing step, so the flow sets its own tracks (0.48 um across, 0.42 um up on Metal1 to Metal5)
and a global routing adjustment of 0.3. Neither the flow's ``make lvs`` nor a gate-level
simulation of the routed netlist was run.
