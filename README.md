# sonboost

sonboost is a 256 x 1 always-on SRAM macro in IHP SG13G2 (sg13_lv MOS) for the sequencer of a power-management chip. Its 6T cells have PMOS access transistors, and the selected wordline is pulled below ground by a Miller booster on cap_cmim. The array and its periphery run on VDD from 0.55 to 0.75 V, the sequencer and the pins on the 1.08 to 1.32 V logic rail VDDL, at 5 MHz from 0 to 85 C.

```
 VDDL pins                              |  VDD domain
 CLK RST_N RD WR --> sequencer ---------+--> down inverters --> PRE_N WLE_N SAE_N WE_N FIRE_N OPEN_N
                     (kit stdcells)     |
 ROW COL DIN BOOST ---------------------+--> input latches (open while CLK is low, after precharge restarts)
                         ^              |        |
                         |              |   row decoder, dummy wordline, booster (cap_cmim) on VBOOST
                         |              |        | 16 WL + DWL
 DOUT <-- buffer <- level_up <----------+--  16 x 16 6T-PA array          replica column (4 cells on DWL)
                         |              |        |                                  | detector
                         +-- DONE <- level_up <--|-- delay <------------------------+
                                        |   precharge, write drivers, 8 x (2:1 mux, StrongARM), output latch
```

## How it works

A strobe sampled at the rising CLK edge starts an access, which ends at the falling edge. Precharge fills the low half of the cycle.

- The selected row and the dummy wordline fall together. The booster watches the dummy wordline and, once it is near ground, switches the cap_cmim segments that BOOST selects, which pulls VBOOST and the selected row below ground.
- Four replica cells on the dummy wordline discharge the replica bitline. Its detector raises DONE, which reaches VDDL through a cross-coupled level shifter. A delay on VDD ahead of the shifter, longest where the array is slowest, lets a read cell weaker than the four replica cells still leave 100 mV at SAE under mismatch. DONE's clear passes the delay in one gate.
- DONE releases the wordline, for reads and writes alike, and for a read it enables the one sense amplifier that COL[3:1] selects. SAE is gated by DONE, so it never rises before the replica signal.
- The output latch takes whichever sense amplifier fires and holds DOUT until the next read.
- At the falling edge SAE, WE, WLE and FIRE are released first. Precharge restarts after them, and the input latches open only after precharge.

Every VDD-side control is active low at its down inverter, so the array sits idle with VDDL absent.

## Pins

| Pin | Dir | Rail | Function |
|---|---|---|---|
| CLK | in | VDDL | clock, 5 MHz, 50 % duty |
| RST_N | in | VDDL | asynchronous reset of the sequencer, active low |
| RD, WR | in | VDDL | strobes, sampled at the rising CLK edge; RD with WR is a read |
| ROW[3:0], COL[3:0] | in | VDDL | address |
| DIN | in | VDDL | write data |
| BOOST[1:0] | in | VDDL | boost code, default 10 |
| DOUT | out | VDDL | data of the last read, held until the next read completes |
| VDD, VDDL, VSS | supply | | array rail, logic rail, ground |

Address, data, code and strobes are set up 20 ns before the rising CLK edge and may change 0.3 ns after it. The pattern and read benches drive every input at exactly those limits, with the opposite values outside the window. Each input passes two delay stages before its latch, so the latch closes before a change 0.3 ns after the edge can reach it. The 20 ns setup was met with nominal devices. At ss_cold and 0.55 V under mismatch it failed for a falling address input, so inputs are meant to come from flops on the rising CLK edge, a whole cycle ahead.

## Results

The figures below were made by one whole `make test` on a clean clone of commit 1254bfb ("the whole run"), with no other simulation on the machine. The macro's benches simulated the drawn core's extracted netlist with the periphery's schematic, every node carrying 0.2 fF and the sequencer's nets their routed wire loads. The cell-failure bench simulates one real row with the extracted wire loads. The block benches (boost, offset) and the model's cell decks simulate schematics. The drawn core's own rows come from its extracted layout. The whole run ended SIGNOFF PASS for the drawn core and SIGNOFF FAIL for the macro: pattern_corners, which is on signoff/pending, and cell_failures and write_pulse_margin, where one cell-failure run stopped on a collapsed time step and which signoff/pending now lists. signoff labels every macro row "on the schematic", since the periphery is schematic, and the Source column names what each bench simulated.

| Figure | Row | Worst corner | Value | Limit | Source | Run |
|---|---|---|---|---|---|---|
| pattern errors | pattern_typical | tt | 0 in each of the four parts | 0 | extracted core | whole run on 1254bfb |
| pattern errors | pattern_corners | every corner | 0 in the 13 parts that ended; fs_hot parts 3 and 4, sf_cold parts 1 to 4 and ss_cold part 4 stopped, and ended with 0 errors in hand runs at a 0.5 ns step limit (signoff/pending) | 0 | extracted core | whole run on 1254bfb |
| read access | read_access | ss_cold, 0.55 V, VDDL 1.08 V | 54.95 ns, 54.23 ns with VDDL at 1.32 V | 60 ns | extracted core | whole run on 1254bfb |
| read access under mismatch, 10 samples | read_access_under_mismatch (own) | ss_cold, 0.55 V, VDDL 1.08 V | 58.73 ns, sample 6 (52.34 ns the fastest, with VDDL at 1.32 V) | 60 ns | extracted core | whole run on 1254bfb |
| bitline differential at SAE, 10 samples | macro_split_under_mismatch (own) | ss_cold, 0.55 V, VDDL 1.32 V | 102.17 mV, sample 5 | at least 100 mV | extracted core | whole run on 1254bfb |
| boost level, code 10 | boost_level | ss_cold, 0.75 V | -126.85 mV (shallowest -73.05 mV at ff_hot, 0.55 V) | -150 to -50 mV | schematic, extracted wordline loads | whole run on 1254bfb |
| boost level, code 10 | boost_margin (own) | ss_cold, 0.75 V | -126.85 mV (shallowest -73.05 mV at ff_hot, 0.55 V) | -135 to -65 mV | schematic, extracted wordline loads | whole run on 1254bfb |
| wordline at SAE | boost_hold | ss_cold, 0.75 V | -121.16 mV (shallowest -78.67 mV at ff_hot, 0.55 V) | -150 to -50 mV | extracted core | whole run on 1254bfb |
| wordline at SAE | boost_margin_at_sense (own) | ss_cold, 0.75 V | -121.16 mV (shallowest -78.67 mV at ff_hot, 0.55 V) | -135 to -65 mV | extracted core | whole run on 1254bfb |
| boost sigma, 30 samples | boost_sigma | tt | 0.63 mV | 15 mV | schematic | whole run on 1254bfb |
| smallest code step | boost_monotonic | ff_hot, 0.55 V | 29.09 mV | at least 1 mV | schematic | whole run on 1254bfb |
| code 00 level | boost_code_00 (own) | ff_hot, 0.55 V | 0.03 mV | within 10 mV of ground | schematic | whole run on 1254bfb |
| selected row at FIRE | boost_row_at_fire (own) | ff_hot, 0.75 V | 14.44 mV | under 30 mV | schematic | whole run on 1254bfb |
| bitline differential at SAE | bitline_differential | ss_cold, 0.55 V | 124.33 mV | at least 100 mV | extracted core | whole run on 1254bfb |
| SAE after the replica trips | sense_after_replica | ff_hot, 0.75 V | 1.66 ns | at least 0 | extracted core | whole run on 1254bfb |
| cell failures, 200 samples | cell_failures | sf_cold, fs_hot | 0 in each of the 399 samples that ended; sf_cold sample 38 stopped, and ended with 0 failures in a hand run at a 0.5 ns step limit (signoff/pending); read-disturb peak at most 65.2 mV at sf_cold | 0 | schematic row, extracted loads | whole run on 1254bfb |
| DONE pulse over flip time, 200 samples | write_pulse_margin (own) | fs_hot | 3.44 (sf_cold at least 6.82 in the 199 samples that ended) | at least 2 | schematic row, extracted loads | whole run on 1254bfb |
| DONE pulse over flip time, 30 samples | write_pulse_margin_fast (own) | ff_hot, 0.75 V | 11.03 | at least 2 | schematic row, extracted loads | whole run on 1254bfb |
| cell failures, 30 samples | cell_failures_fast (own) | ff_hot, 0.75 V | 0 in each of the 30 samples | 0 | schematic row, extracted loads | whole run on 1254bfb |
| bitline differential at SAE, 30 samples | read_split_under_mismatch (own) | ss_cold, 0.55 V | 122.33 mV | at least 100 mV | schematic row, extracted loads | whole run on 1254bfb |
| sense offset sigma, 30 samples | sense_offset_sigma | tt (the only corner run) | 6.95 mV (10.28 mV at ff_hot and 0.75 V in a run outside the row, Design failures, section Standby under mismatch) | 15 mV | schematic | whole run on 1254bfb |
| active power, 16 accesses at 0.6 V | active_power | tt | 4.14 uW | 5 uW | extracted core | whole run on 1254bfb |
| standby leakage a bit | standby_leakage | ff_hot | 2.747 nA, VDD's current alone, with CLK stopped low, the strobes, address and data low, code 10 and nominal devices. VDDL draws 151.5 nA beside it. | 3 nA | extracted core | whole run on 1254bfb |
| standby leakage a bit, 3 samples | standby_under_mismatch (own) | ff_hot | 2.881 nA (2.811 nA the lowest) | 3 nA | extracted core | whole run on 1254bfb |
| standby leakage a bit, clock stopped high | standby_clock_high (own) | ff_hot | 2.769 nA | 3 nA | extracted core | whole run on 1254bfb |
| standby leakage a bit, address and data high | standby_pins_high (own) | ff_hot | 2.768 nA | 3 nA | extracted core | whole run on 1254bfb |
| power-up, RD with WR | powerup_errors (own) | every corner | 0 | 0 | extracted core | whole run on 1254bfb |
| code 00 reads after power-up | powerup_code_00 (own) | every corner | 0 | 0 | extracted core | whole run on 1254bfb |
| model access against the transistor read | model_agreement | ff_hot | within 10.97 % at each corner's own VDD (0.75 V at ff_hot, 0.55 V elsewhere), 7.43 % at ss_cold. At 0.75 V at ss_cold and fs_hot the access table reads short of the transistor read by more than 15 % | 15 % | model against the extracted core | whole run on 1254bfb |
| minimum VDD for read and write | vmin (stretch) | tt | 0.56 V (missed) | 0.45 V | model | whole run on 1254bfb |
| energy per read at 0.6 V | read_energy (stretch) | tt | 265 fJ | 300 fJ | model | whole run on 1254bfb |
| sequencer testbench and reset test | logic_bench, logic_reset | | 0 failures, 0 unknowns | 0 | RTL and mapped netlist in Icarus | whole run on 1254bfb |
| sequencer flow, slow and fast, 5 % derate | flow_setup_slack, flow_hold_slack, flow_violations | | setup 0.135 ns, hold 0.194 ns, 0 violations | at least 0, 0 | routed layout in OpenSTA | whole run on 1254bfb |
| drawn core | drc, lvs, pex, array_leakage | ff_hot | clean, 1067 fF of wiring, 1.55 nA a bit | 3 nA | extracted layout | whole run on 1254bfb |

The whole run caught all five planted fault cases of the macro in 82 s: BOOST[1] on one segment three times (against boost_level_typical, boost_monotonic_typical and model_boost_level_typical, the boosted level of code 10 that the model's boost law takes at the run's VDD), WLE kept on after DONE (against logic_bench) and SAE not gated by DONE (against sense_after_replica_typical, the cell-failure bench's read at tt, where the patched macro raised SAE 11.46 ns ahead of the replica at 0.55 V and 3.02 ns ahead at 0.75 V). The drawn core's configuration caught the missing bitline via in the core (against LVS).

### The 256-bit record

`make record` on commit 24031ce ran the record bench's 32 parts at tt and 0.55 V on the extracted core with the schematic periphery. Each part writes 8 addresses of one row with the checkerboard, reads them back, then writes the inverse and reads it back, so the record reads each of the 256 addresses with both data. All 32 parts ran to their ends, and all 512 reads gave the right DOUT (runs/record/macro_tt.csv). The parts took 567.3 CPU minutes in all, 12.9 to 23.4 a part, and 80 minutes on the 8 cores, with other runs beside them for part of that time.

The model has no term for the address, so it gives each address and data its corner's figures at the corner's own VDD, code 10 (runs/record/model.csv, fitted from the model bench's folders of the whole run on 5496791, whose circuit is that of 24031ce):

| Corner | VDD | Access, ns | Read failures a bit | Write failures a bit | Addresses that pass |
|---|---|---|---|---|---|
| tt | 0.55 V | 16.95 | 3.6e-06 | 1.2e-12 | 0 of 256 |
| ss_cold | 0.55 V | 53.07 | 1.1e-03 | 1.9e-05 | 0 of 256 |
| ff_hot | 0.75 V | 4.20 | 3.2e-46 | 2.3e-43 | 256 of 256 |
| sf_cold | 0.55 V | 18.07 | 9.0e-01 | 2.2e-24 | 0 of 256 |
| fs_hot | 0.55 V | 16.98 | 7.3e-38 | 8.0e-06 | 0 of 256 |

A model pass needs the access within the 100 ns half cycle and both failure rates together under 1e-6 a bit. At 0.55 V the model's static margins fail every address, while the transistor record and the 400 cell-failure samples at sf_cold and fs_hot found no failure. The model's margins take unit sensitivities that no mismatch run has checked yet (Python model, section Limits of the first cut), and their pessimism at 0.55 V is also why vmin reads 0.56 V.

### Notes on the whole run

- The cell-failure deck takes a 1 ns step limit and trapezoidal integration. 461 of its 462 runs ended in the whole run, and sf_cold sample 38 stopped at 81.6 ns; with a 0.5 ns step limit that deck ran to its end with 0 failures (hand run). With gear and the same limit, 4 of 460 had stopped with "timestep too small" in the whole run on f2d3a3d (Design failures, section Whole run over CI's time on b2ec6da).
- In the read under mismatch at ss_cold and 0.55 V, a read's DONE waits a delay on VDD so that a weak read cell still leaves 100 mV at SAE, and the delay costs access. The two rows of that bench sit within 3 % of their limits in the same samples: the whole run gave at least 102.17 mV at SAE (sample 5) and at most 58.73 ns (sample 6), extracted core (Design failures, section Bitline differential in the read under mismatch).
- At ss_cold and 0.55 V the DONE of a write comes near the falling CLK edge. In the whole run the latest write released its wordline 0.03 ns ahead of that edge (cell-failure sample 28), and in the whole run on 24031ce a half-selected cell's low node rose to 289 mV after precharge had restarted. No row judges it. It stands in signoff/pending (Design failures, section Write release at ss_cold).

## Run times

The whole run on 1254bfb ran beside hand runs of the pattern and power-up decks, so its times say nothing of CI's and are not given here. The whole run on c94d740 took 81 minutes from the start of `.ci/run` to its end on this machine, with no other simulation running: 79 minutes (4,761 s) for the macro's rows, 72 s for its planted faults and the rest for the installs, the builds and the drawn core's own configuration. The Makefile exports glibc's huge pages for ngspice's heap, which saved about 3 % in hand runs with the same printed figures (Design failures, section Whole run over CI's time on b2ec6da).

CPU a run, from the whole run's ngspice logs (`python3 scripts/run_times.py build/signoff/sonboost`), with one ngspice thread a run on the 8 cores:

| Bench | Runs | CPU a run, min | shortest to longest, min | CPU in all, min | stopped |
|---|---|---|---|---|---|
| pattern | 20 | 11.5 | 7.0 to 12.8 | 229.4 | 3 |
| cellfail | 462 | 0.3 | 0.3 to 0.4 | 147.5 | 0 |
| read_mismatch | 20 | 2.5 | 1.9 to 3.6 | 50.2 | 0 |
| model | 6 | 6.0 | 5.7 to 6.5 | 36.3 | 0 |
| powerup | 5 | 6.3 | 5.4 to 7.6 | 31.5 | 0 |
| read | 12 | 2.3 | 2.0 to 2.6 | 27.6 | 0 |
| boost | 40 | 0.4 | 0.3 to 0.6 | 16.4 | 0 |
| workload | 1 | 13.1 | 13.1 to 13.1 | 13.1 | 0 |
| standby | 4 | 2.1 | 1.7 to 2.3 | 8.3 | 0 |
| standby_clock_high | 1 | 1.8 | 1.8 to 1.8 | 1.8 | 0 |
| standby_pins_high | 1 | 1.8 | 1.8 to 1.8 | 1.8 | 0 |
| model_boost | 1 | 0.3 | 0.3 to 0.3 | 0.3 | 0 |
| flow | 1 | no ngspice time | | | 0 |
| offset | 30 | no ngspice time | | | 0 |
| rtl | 1 | no ngspice time | | | 0 |
| all | 605 | | | 564.3 | |

The offset bench, the RTL bench and the sequencer flow leave no ngspice analysis time, and the table gives them no CPU. The pattern takes 229 of the 564 CPU minutes and the cell-failure bench 148. The three stopped pattern parts ran for 7.0 to 12.6 minutes before they stopped, where a part that ended took 11.1 to 12.8.

## Drawn core

The core is the 16 x 16 array with its dummy row and its 17-cell replica column in one Magic cell, drawn by layout/core.tcl from the bitcell's sizes in xschem/bitcell.sch. Cells are mirrored about both axes, so wells, rails and contacts are shared and each cell's two halves see the same surroundings. signoff/array.toml holds it to DRC, LVS, extraction and its standby leakage a bit. The core has its layout key in signoff/sonboost.toml, so every macro bench simulates its extracted netlist, wiring included, and fails where the layout is missing. Four replica cells read on DWL, the dummy row's and those of rows 13 to 15, which take DWL on a metal2 strap at the column's far side, as in the schematic. The dummy row's access devices end on diffusions of their own, so DWL draws no current from VDD through them. The cell-failure bench alone keeps one real row and a stand-in for the rest with the extracted wire loads, because it runs 460 mismatch samples.

![Drawn core](doc/core_layout.png)

The image is written by `$PYTHON_EXE scripts/core_image.py` from the GDS that `make layout` draws.

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list, signoff/pending, which CI prints. The image's ngspice, xschem, Yosys (with the kit's sg13g2_stdcell), Magic, KLayout, Icarus Verilog and OpenROAD with its flow scripts are used where they lie.

## Commands

| Command | What it does |
|---|---|
| `make` | the main job: builds the netlists, the sequencer and the core's layout, writes the macro benches and runs part 1 of the pattern (a reset cycle and 32 accesses) at typical on the extracted core |
| `make test` | builds everything from source (netlists, sequencer, core layout, benches), runs the unit tests and `signoff run` on every configuration in signoff/ |
| `make layout` | draws the core into build/layout/core.gds |
| `make datasheet` | writes the tables and plots of the datasheet from a sign-off run's values, for example `make datasheet VALUES=build/signoff/sonboost/spec/values.csv RUN="whole run on commit X"` |
| `make sweeps` | outside CI: the model's access time and failure rates against VDD and boost code at each corner with a model run, into runs/sweeps/ |
| `make waveforms` | outside CI: runs the waveform bench (a write and a read of row 0, column 0) at tt and ss_cold on the extracted core into runs/waveforms/, which stays out of the repository, and draws the datasheet's read and write timing diagrams |
| `make record` | outside CI: the 256-bit record. It runs the record bench's 32 parts at tt on the extracted core, each part 8 addresses written and read with both data like a pattern part, and takes the model's pass and access time at every address and corner from a sign-off run's model folders (`MODEL_RUNS=`). It writes runs/record/, whose signoff/ folder stays out of the repository |
| `make shmoo` | outside CI: pass and fail over VDD and boost code, from a sign-off run's values where they exist and from the model elsewhere, into runs/shmoo/ and doc/datasheet_shmoo.png |
| `make nodesets` | outside CI: fits the operating point guesses in benches/nodesets/ from run folders of a sign-off run or `signoff sim` (`RUNS=`), runs of one bench at several corners, for the read, read_mismatch and cell-failure decks; `make benches` then writes them into the decks |
| `make crossings` | outside CI: each block's shortest bench at the crossing corners, about 30 minutes on two cores, written to doc/crossings.rst |

`.ci/run` installs what these need and calls `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | levels above the leaves, the drawn core's schematic `core` and the macro `sonboost` |
| rtl/ | the sequencer in SystemVerilog and its timing constraints |
| layout/ | the Magic script of the core |
| benches/ | ngspice decks; the macro decks are written by scripts/macro_benches.py, with the operating point guesses of benches/nodesets/ from scripts/nodesets.py |
| scripts/ | the bench generator, the sequencer's synthesis, its testbench runner and flow, and the core's image |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests, the sequencer's testbenches in tests/rtl/, and the planted faults in tests/faults/ |
| doc/ | design review table, failure notes and the core's image |
