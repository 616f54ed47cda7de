# spotnoise

spotnoise is a hard macro for the IHP SG13G2 kit that gives a receiver on the same die a
switchable D-band noise source, so the chip can measure its own noise figure by the Y-factor
method on the tester and in the field. A three-stage npn13G2 cascode amplifier has its first
stage terminated in 10 ohm, far from its noise optimum, and delivers the amplified noise of that
input to the pad. The output stage divides its collector current between a signal cascode and a
dump cascode, and a five-bit bias DAC sets that split, the signal share alpha, and with it the
excess noise ratio (ENR), so that ENR at 150 GHz can be trimmed to 18 dB. An nMOS switch removes
the output stage's bias for the cold state, and a resistive collector load with a pi attenuator
in rppd holds the output match in both states. Every bias follows IREF, a current proportional to
absolute temperature, and the currents of stages 1 and 2 rise about as the square of absolute
temperature.

```
              CODE[4:0]  IREF (PTAT)
                  |        |
            +-----v--------v-----+  I3, IS, ID (PTAT)
            |      trim_dac      |--------------------------------------+
            +---+-------+--------+                                      |          EN
            I1  |    I2 |                                      +--------v----------v----+
 Rterm    +-----v--+  +-v------+                               | output_core            |
 VSS-/\/\--| stage 1|--| stage 2|-- line, choke, match ------> | CE, signal and dump    |-- line, stub, pad --> RFOUT
 10 ohm   | gain_  |  | gain_  |                               | cascodes, replicas,    |
          | stage  |  | stage  |                               | switch, load, atten.   |
          +--------+  +--------+                               +------------------------+
```

## Ports

| Pin | Type | Range | Function |
|---|---|---|---|
| VCC | supply | 2.2 to 2.4 V | RF stages, mirrors and DAC outputs |
| VDD | supply | 1.08 to 1.32 V | EN inverter and the DAC's decoder (the chip's core supply). Bring VDD up no later than VCC, and remove it no earlier. With VCC up and VDD at 0 V, the output stage's cascodes exceed their 1.6 V rating. |
| VSS | ground | | common ground and substrate |
| IREF | current input | 50 uA at 27 C into the pin, proportional to absolute temperature (38.8 uA at -40 C, 59.7 uA at 85 C) | the constant-gm reference of the chip's bias generator, with at least 1 Mohm of output resistance |
| EN | logic input, VDD levels | | 1 hot (on), 0 cold (off) |
| CODE[4:0] | logic input, VDD levels | 0 to 31 | trim code, 0 gives the lowest ENR |
| RFOUT | RF output | 50 ohm | the GSG pad at the chip's edge |

## Results

The figures below come from the sign-off run of 2026-12-21 on a clean clone (`.ci/run`, commit
785ee67, `signoff run signoff/spotnoise.toml`, its table `build/signoff/spotnoise/spec/table.md`).
output_core is drawn, and its extracted netlist stands in every bench of the whole circuit. The
other blocks are simulated from their schematics. Each figure is the worst over the five corners
unless a corner is named. Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| ENR at 150 GHz, trimmed | 17.5 to 18.5 dB | 17.79 dB at tt (code 27), 18.19 at fast_cold (code 20), 17.77 at fast_hot (code 17) | | met at three corners |
| ENR at 150 GHz, trimmed | 17.5 to 18.5 dB | 14.12 dB at code 31, 14.98 at slow_cold | slow_hot | missed |
| ENR 130 to 170 GHz, trimmed | at least 15 dB | 16.20 dB worst of tt, fast_cold and fast_hot, 11.10 dB worst | slow_hot | missed at two corners |
| Trim range | at least 10 dB | 10.07 dB, 10.47 at slow_cold, 12.15 at tt, 13.85 to 14.01 at the fast corners | slow_hot | met |
| Smallest step | at least 0 dB | 0.301 dB | slow_hot | met |
| Largest step | at most 0.5 dB | 0.477 dB | tt | met |
| Off-state noise temperature | below 580 K | 356.3 K | fast_hot | met |
| \|S22\| on | below -8 dB | -12.76 dB | slow_cold | met |
| \|S22\| off | below -8 dB | -13.84 dB | slow_cold | met |
| On-state power at code 31 | at most 90 mW | 77.0 mW | tt | met |
| mu, amplifier, both states | above 1 | 1.152 | fast_cold | met |
| Y at 150 GHz, trimmed | at least 14.6 dB | 17.83 dB at tt, 13.52 dB worst | slow_hot | met at tt and three other corners |
| ENR at 150 GHz, trimmed, ten tt samples | 17.5 to 18.5 dB | 17.70 to 18.15 dB | tt | met |
| Trim range, ten tt samples | at least 10 dB | 11.26 to 14.35 dB | tt | met |
| Steps, ten tt samples | 0 to 0.5 dB | 0.33 to 0.4999 dB, and 0.5004 dB in sample 6 | tt | missed in one sample |
| Model against transistors | within 0.5 dB | 0.050 dB | fast_hot | met |
| Shipped model parameter set against transistors | within 0.5 dB | 0.038 dB at code 27 (`make model CORNER=tt` at commit 903726a) | tt | met |
| Trim search bench, failures and unknown outputs after reset | 0 | 0 and 0 | | met |
| Trim search flow, setup and hold slack with 5 % derate, route violations | at least 0 ns, 0 | 5.17 ns, 0.12 ns, 0 | | met |
| \|S22\| stretch | below -12 dB | -12.76 dB | slow_cold | met (stretch) |
| ENR flatness stretch | within 4 dB | 4.21 dB | fast_cold | missed (stretch) |

The project also holds each gain stage and the output stage, hot and cold at codes 0 and 31, to
mu of at least 1.1 (worst 1.130, stage 1 at fast_cold), a 1 ps kick into any inner node to decay
below 10 % of its first swing in 500 ps (7.8 % at fast_cold), the device limits (Vce at most
1.6 V, junction 125 C, 2 mA per emitter, LV MOS 1.32 V, HV MOS 3.6 V) in both states, at both code
ends and at power-up with VDD no later than VCC and IREF absent or late, every common-emitter device's base-collector
junction reverse-biased, the DAC's loop and start-up, and I3 reaching the output stage only after
IS and ID. The drawn core passes DRC and LVS and meets its own rows on |S22| at the pad, the
attenuator loss and the on-to-off ratio at code 31, 32.96 dB at slow_hot against 32 dB (`signoff
run signoff/output_core.toml`, SIGNOFF PASS). All five planted faults are caught, four in the whole circuit's
configuration and one in the drawn core's.

The slow corners miss because three stages give too little gain at 150 GHz there: with every lever
of the design notes (The slow corners) spent, ENR at code 31 reaches 14.12 dB at slow_hot and
14.98 dB at slow_cold against the 17.75 dB that the trim needs. The design notes give each
attempt and its effect. ENR's spread from mismatch at tt's nominal code is 0.61 dB (one sigma),
against the plan's 0.3 dB, because each stage's mirror is one reference device.

The clean-clone `.ci/run` of commit 6a98877 (empty HOME, nothing else running) exited 0 with
SIGNOFF OPEN and the same five rows open at the same figures as the run of the table. It took
65.9 minutes of wall time and 249.5 minutes of CPU (248.1 user, 1.4 system) on 8 cores. That is
over the project's 30 and 100 minutes, so the item stands in `signoff/pending`, and the design notes (CI time) give each bench's time
and the cause.

## Documents

- [Datasheet](doc/datasheet.rst): ports, results at every corner, ENR against frequency, code
  and temperature, and the output match
- [Trim procedure](doc/trim_procedure.rst): how the tester trims ENR with the trim search

## Getting started

You need ngspice (45 or later), the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with pytest
(and matplotlib for the plots),
and the sign-off command `signoff`, which the project uses to judge its figures. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list in `signoff/pending`.

```
make sim      # trim bench at typical: ENR against code and the trimmed ENR at 150 GHz
make layout   # output_core's GDS under build/layout, which every bench simulates extracted
make test     # what CI runs: the layout, the unit tests, then signoff run on both configurations
make model    # model bench at typical: the real-number model against the whole circuit
make temperature   # ENR at 150 GHz from -40 to 85 C at the code trimmed at 27 C, tt, slow and fast
make ratio-trim    # the trim by hot-to-cold ratio on transistors at every corner, with the model's target
```

You need KLayout (0.28 or later, with its Python module) for `make layout`. `signoff extract
signoff/output_core.toml` matches the drawn core against `circuit/output_core.sp` in a few
seconds and writes the extracted netlist to `build/extracted/output_core.spice`.

`make sim CORNER=slow_hot` runs the trim bench at another corner, and
`make bench BENCH=cold CORNER=fast_hot` runs any bench, each through `signoff sim` and each after
drawing output_core, which every whole-circuit bench simulates extracted. `make sweep` draws and
extracts output_core, sweeps ENR at 150 GHz against alpha (the signal share of the output stage's
current) and against the stage-1 current at the five corners from ideal bias currents, with the
RF share of the signal cascode at 150 GHz, writes `doc/sweep.csv` and `doc/sweep.png`, refits the
code law in `circuit/trim_law.csv` (alpha for each code) and regenerates `circuit/trim_dac.sp`. It
takes about a minute with three ngspice processes. `make model-parameters` remakes the model's
committed parameter set (`model/spotnoise_model_params.svh`, tt at 27 C) from the model bench, and
`make model` then judges it against the transistors at tt (row model_committed).
After a circuit or layout change, run `make soa-bench` to regenerate the device-limit bench from
the circuit files and output_core's extracted netlist, whose device names it probes, and after a
change of the circuit's nodes run `make nodeset` (about 2 minutes), which writes the
operating-point guesses that let every whole-circuit bench converge without gmin stepping.
`make crossings` draws and extracts output_core, runs each block's shortest bench at the
crossings of the supply, temperature and process ranges on the extracted core, outside CI, and
records them in `doc/crossings.csv`. It takes about 40 minutes with three ngspice processes and
fails if any run gives no figure.

`make temperature` finds the code trimmed at 27 C with the trim bench at the tt, slow_hot and
fast_cold process, supply and passives, then takes one noise point at 150 GHz at that code at
-40, 0, 27, 55 and 85 C on the whole circuit with the extracted core, and writes
`doc/temperature.csv`. It takes about 4 minutes on one core. `make datasheet-plots` draws the
datasheet's figures from `signoff sim` runs of the trim and sparam benches at the five corners,
each in `build/signoff/BENCH_CORNER` (`--out`).

`make ratio-trim` trims the whole circuit at each of the five corners the way the tester does: it
takes T_cold of the typical real-number model at the corner's die temperature, forms the ratio
target of the trim procedure, and finds the first code whose hot-to-cold ratio on transistors
(trim bench, then a cold point at 150 GHz at every code beside it, extracted core) meets it. It
writes `doc/ratio_trim.csv` in about 5 minutes with three ngspice processes.

`make logic` runs the trim search's testbench in Icarus around the real-number model
(`MODEL=path` names another model file), in about 10 s. `make flow` takes the trim search
through the kit's stock OpenROAD flow at the slow and fast cell corners in `build/flow`, in about
4 minutes on two cores. `doc/trim_procedure.rst` tells the tester how to use it.

The benches ramp VCC and VDD in 10 us, the soft start of the chip's regulators, and IREF arrives
from 10 to 12 us. Every deck sets the code on one level source and the state on another, which
the fixture maps to the pins at VDD level through 1 kohm. The whole-circuit decks change them with
`alterparam code=N`, `alterparam en=0` and `reset`, which also reads the operating-point guesses
of `benches/nodeset.inc` for that code and state.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one block a file: gain_stage (stages 1 and 2), output_core, trim_dac (generated), tline, stub, rf_pad, and the levels rf_chain, amplifier and spotnoise |
| `layout/` | `output_core.py`, the klayout.db script that draws output_core (`make layout` writes `build/layout/output_core.gds` and `doc/output_core_layout.png`) |
| `benches/` | ngspice testbenches and `measure.py`, which turns their data into figures; the trim search's Icarus testbench in `benches/logic/` |
| `signoff/` | the sign-off configurations (`spotnoise.toml` for the whole circuit, `output_core.toml` for the drawn core), the locked limits and the pending list |
| `scripts/` | the sweep and fit with its corner runner, the crossings, the temperature table, the plots, and the generators of the DAC and the soa bench |
| `tests/` | unit tests of the measurement code, their inputs and the planted faults |
| `doc/` | the datasheet and its figures, design notes, the design review, the trim procedure, the sweep, crossings and temperature data |
| `logic/` | the trim search, synthesisable SystemVerilog |
| `flow/` | the trim search's settings and script for the kit's stock OpenROAD flow |
