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
 DOUT <-- buffer <- level_up <----------+--  16 x 16 6T-PA array          replica column (1 cell on DWL) 
                         |              |        |                                  | detector
                         +-- DONE <- level_up <--|----------------------------------+
                                        |   precharge, write drivers, 8 x (2:1 mux, StrongARM), output latch
```

## How it works

A strobe sampled at the rising CLK edge starts an access, which ends at the falling edge. Precharge fills the low half of the cycle.

- The selected row and the dummy wordline fall together. The booster watches the dummy wordline and, once it is near ground, switches the cap_cmim segments that BOOST selects, which pulls VBOOST and the selected row below ground.
- One replica cell on the dummy wordline discharges the replica bitline. Its detector raises DONE, which reaches VDDL through a cross-coupled level shifter.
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

Address, data, code and strobes are set up 20 ns before the rising CLK edge and may change 0.3 ns after it. The pattern and read benches drive every input at exactly those limits, with the opposite values outside the window. Each input passes two delay stages before its latch, so the latch closes before a change 0.3 ns after the edge can reach it. Hand runs of the read bench at ss_cold, tt and ff_hot took every input right with these limits.

## Results

The figures below were made by one whole `make test` on a clean clone of commit 21458db ("the whole run"). The macro's benches simulated the drawn core's extracted netlist with the periphery's schematic, every node carrying 0.2 fF and the sequencer's nets their routed wire loads. The cell-failure bench simulates one real row with the extracted wire loads. The block benches (boost, offset) and the model's cell decks simulate schematics. The drawn core's own rows come from its extracted layout. The whole run ended SIGNOFF OPEN for the macro and SIGNOFF PASS for the drawn core.

| Figure | Row | Worst corner | Value | Limit | Source | Run |
|---|---|---|---|---|---|---|
| pattern errors | pattern_typical | tt | 0 in each of the four parts | 0 | extracted core | whole run |
| pattern errors | pattern_corners | every corner | 0 in 19 of the 20 parts; ff_hot part 3 stopped at 3.50 us (Design failures, section Pattern parts) | 0 | extracted core | whole run |
| read access | read_access | ss_cold, 0.55 V, VDDL 1.32 V | 75.21 ns (missed), 75.16 ns with VDDL at 1.08 V | 60 ns | extracted core | whole run |
| boost level, code 10 | boost_level | ff_hot, 0.55 V | -61.96 mV (deepest -112.53 mV) | -150 to -50 mV | schematic, extracted wordline loads | whole run |
| wordline at SAE | boost_hold | ff_hot, 0.55 V | -69.35 mV (deepest -111.67 mV at ss_cold, 0.75 V) | -150 to -50 mV | extracted core | whole run |
| boost sigma, 30 samples | boost_sigma | tt | 0.61 mV | 15 mV | schematic | whole run |
| smallest code step | boost_monotonic | ff_hot, 0.55 V | 22.45 mV | at least 1 mV | schematic | whole run |
| code 00 level | boost_code_00 (own) | ff_hot, 0.55 V | 0.04 mV | within 10 mV of ground | schematic | whole run |
| selected row at FIRE | boost_row_at_fire (own) | ff_hot, 0.75 V | 20.68 mV | under 30 mV | schematic | whole run |
| bitline differential at SAE | bitline_differential | ss_cold, 0.55 V | 127.57 mV | at least 100 mV | extracted core | whole run |
| SAE after the replica trips | sense_after_replica | ff_hot, 0.75 V | 0.77 ns | at least 0 | extracted core | whole run |
| SAE after the replica trips, typical | sense_after_replica_typical (own) | tt, 0.75 V | 0.97 ns | at least 0 | extracted core | whole run |
| cell failures, 200 samples | cell_failures | sf_cold, fs_hot | 0 in the 399 samples that ran; sample 160 at sf_cold stopped at 130 ns (Design failures, section Pattern parts); read-disturb peak at most 44.7 mV at sf_cold | 0 | schematic row, extracted loads | whole run |
| DONE pulse over flip time, 200 samples | write_pulse_margin (own) | fs_hot | 3.57 (sf_cold at least 5.54); no value for sample 160 at sf_cold | at least 2 | schematic row, extracted loads | whole run |
| DONE pulse over flip time, 30 samples | write_pulse_margin_fast (own) | ff_hot, 0.75 V | 9.97 | at least 2 | schematic row, extracted loads | whole run |
| cell failures, 30 samples | cell_failures_fast (own) | ff_hot, 0.75 V | 0 | 0 | schematic row, extracted loads | whole run |
| sense offset sigma, 30 samples | sense_offset_sigma | tt | 5.73 mV | 15 mV | schematic | whole run |
| active power, 16 accesses at 0.6 V | active_power | tt | 3.41 uW | 5 uW | extracted core | whole run |
| standby leakage a bit | standby_leakage | ff_hot | 3.39 nA (missed) | 3 nA | extracted core | whole run |
| power-up, RD with WR, code 00 reads | powerup_errors (own) | ss_cold | 1 error, the code 00 read of a 0 (missed); 0 at the other corners | 0 | extracted core | whole run |
| model access against the transistor read | model_agreement | ss_cold | 14.69 % (8.20 % at fs_hot, 13.88 to 14.66 % at the other corners) | 15 % | model against the extracted core | whole run |
| minimum VDD for read and write | vmin (stretch) | tt | 0.545 V (missed) | 0.45 V | model | whole run |
| energy per read at 0.6 V | read_energy (stretch) | tt | 264.7 fJ | 300 fJ | model | whole run |
| sequencer testbench and reset test | logic_bench, logic_reset | | 0 failures, 0 unknowns | 0 | RTL and mapped netlist in Icarus | whole run |
| sequencer flow, slow and fast, 5 % derate | flow_setup_slack, flow_hold_slack, flow_violations | | setup 0.135 ns, hold 0.194 ns, 0 violations | at least 0, 0 | routed layout in OpenSTA | whole run |
| drawn core | drc, lvs, pex, array_leakage | ff_hot | clean, 1734 devices matched, 1063 fF of wiring, 1.55 nA a bit | 3 nA | extracted layout | whole run |

The rows missed in the whole run stand in signoff/pending where they are still missed. The whole run caught all four planted faults: BOOST[1] on one segment (against boost_level_typical and boost_monotonic_typical), SAE not gated by DONE (against sense_after_replica_typical, at -13.07 ns), WLE kept on after DONE (against logic_bench) and the missing bitline via in the core (against LVS).

### Whole run on 84a15f1

The last whole run, on a clean clone of commit 84a15f1, ended SIGNOFF FAIL for the macro, only because two of its own cell-failure rows at ff_hot had a stopped sample and no pending row (Run times). The tables above and below were not rewritten from it. Its figures for the rows that the read path and standby changes moved:

| Figure | Row | Worst corner | Value | Limit | Source | Run |
|---|---|---|---|---|---|---|
| read access | read_access | ss_cold, 0.55 V, VDDL 1.32 V | 57.40 ns, 56.86 ns at VDDL 1.08 V | 60 ns | extracted core, schematic periphery | whole run on 84a15f1 |
| pattern errors | pattern_typical, pattern_corners | every corner | 0 in the 14 parts that ended, all four at tt among them; 6 parts stopped (signoff/pending) | 0 | extracted core, schematic periphery | whole run on 84a15f1 |
| cell failures | cell_failures, cell_failures_fast | sf_cold, fs_hot, ff_hot | 0 in every sample that ran; 12 of 460 stopped (signoff/pending) | 0 | schematic row, extracted loads | whole run on 84a15f1 |
| DONE pulse over flip time | write_pulse_margin (own) | fs_hot | 3.47 (sf_cold at least 6.36, ff_hot at 0.75 V at least 11.06) | at least 2 | schematic row, extracted loads | whole run on 84a15f1 |
| bitline differential at SAE, 30 samples | read_split_under_mismatch (own) | ss_cold, 0.55 V | at least 119.68 mV | at least 100 mV | schematic row, extracted loads | whole run on 84a15f1 |
| model access against the transistor read | model_agreement | ff_hot | 13.23 % | 15 % | model against the extracted core | whole run on 84a15f1 |
| active power at 0.6 V | active_power | tt | 3.32 uW | 5 uW | extracted core, schematic periphery | whole run on 84a15f1 |
| power-up and code 00 reads | powerup_errors, powerup_code_00 (own) | every corner | 0 and 0 | 0 | extracted core, schematic periphery | whole run on 84a15f1 |

### Since the whole run on 21458db

After the whole run on 21458db the row driver, the sense amplifier's input pair, the replica detector, the boost segments and the periphery's standby paths changed (Design failures, sections Boost centred, Read access and Standby leakage). No whole run has judged that tree yet. `signoff sim` of single benches on commit 8af07ad, nominal unless a sample count is named, on the extracted core with the schematic periphery (build/lead/m3), gave:

| Figure | Row | Corner | Value | Limit |
|---|---|---|---|---|
| read access | read_access | ss_cold, 0.55 V | 56.86 ns at VDDL 1.08 V, 57.40 ns at 1.32 V | 60 ns |
| bitline differential at SAE | bitline_differential | ss_cold, 0.55 V | 127.22 mV (163.58 to 195.46 mV at the other corners) | at least 100 mV |
| SAE after the replica trips | sense_after_replica | ff_hot, 0.75 V | 0.70 ns (0.81 to 1.47 ns at the other corners) | at least 0 |
| boost level, code 10 | boost_margin (own) | ff_hot, 0.55 V and ss_cold, 0.75 V | -73.82 and -128.33 mV | -135 to -65 mV |
| wordline at SAE | boost_margin_at_sense (own) | ff_hot, 0.55 V and ss_cold, 0.75 V | -80.74 and -124.76 mV | -135 to -65 mV |
| standby leakage a bit | standby_leakage | ff_hot | 2.993 nA, with 145.6 nA on VDDL | 3 nA |
| power-up, RD with WR | powerup_errors (own) | ss_cold | 0 | 0 |
| code 00 reads after power-up | powerup_code_00 (own) | ss_cold | 0 | 0 |
| pattern errors, part 1 | pattern_typical, pattern_corners | tt, ss_cold | 0, 0 | 0 |
| cell failures, 8 samples | cell_failures | sf_cold, fs_hot | 0; read-disturb peak at most 36.1 mV | 0 |
| DONE pulse over flip time, 8 samples | write_pulse_margin (own) | fs_hot | 5.19 (sf_cold at least 8.46) | at least 2 |
| model access against the transistor read | model_agreement | sf_cold | 11.23 % (6.66 % at ss_cold) | 15 % |
| active power, 16 accesses at 0.6 V, 15 DOUT checks | active_power | tt | 3.32 uW, 0 errors (build/lead/m4) | 5 uW |
| bitline differential at SAE, 30 samples | read_split_under_mismatch (own) | ss_cold, 0.55 V | at least 119.68 mV | at least 100 mV |
| sense offset sigma, 30 samples | sense_offset_sigma | tt | 6.73 mV, on 3bec6c7 (build/lead/m1) | 15 mV |

The model ran at ss_cold and sf_cold only. Power-up at ff_hot gave 0 and 0 (build/lead/m4). The offset at ss_cold, the power-up at tt, sf_cold and fs_hot, the pattern's other parts and the faults were not run on that tree. At ss_cold and 0.75 V, which no cell-failure row judges, `signoff sim` also ran 30 cell-failure samples: two could not find their operating point, one stopped with "timestep too small", and one found its operating point only by the transient method, which lost a cell's preset (Design failures, section Operating point at ss_cold). That stands in signoff/pending.

## Run times

The whole run on 84a15f1 on a clean clone took 108 minutes from the start of `.ci/run` to its end, over the 100 we aim at and inside CI's 120, with nothing else on the machine. The macro's rows took about 100 minutes and its four planted faults 221 s. It ended SIGNOFF FAIL, because sample 3 of the 30 cell-failure samples at ff_hot and 0.75 V stopped with "timestep too small" and its two rows had no pending row. signoff/pending now lists them beside the other stops of that run (Design failures, section Whole run within its time). The pattern ran at ten times ngspice's default charge tolerance, which stopped 6 of its 20 parts and saved about 170 CPU minutes against the default. CPU a run, from that run's ngspice logs:

| Bench | Runs | CPU a run, min | shortest to longest, min | CPU in all, min | stopped |
|---|---|---|---|---|---|
| cellfail, one sample | 460 | 0.7 | 0.4 to 0.9 | 307.9 | 12 |
| pattern, a reset cycle and 32 accesses | 20 | 12.6 | 2.2 to 16.6 | 251.1 | 6 |
| model, cell decks and one transistor read | 6 | 8.9 | 8.6 to 9.2 | 53.7 | 0 |
| power-up | 5 | 8.5 | 8.1 to 9.1 | 42.5 | 0 |
| read, three reads | 12 | 3.3 | 3.0 to 4.0 | 39.1 | 0 |
| boost, four codes | 40 | 0.5 | 0.3 to 0.8 | 21.6 | 0 |
| workload, 16 accesses | 1 | 18.1 | 18.1 | 18.1 | 0 |
| standby | 1 | 2.7 | 2.7 | 2.7 | 0 |
| all ngspice runs | 577 | | | 736.8 | 18 |

The earlier tables below describe older trees.

The CPU table below comes from the whole run on 7f1b1f9, the last whole run that had this 8-core machine to itself, with one ngspice thread a run. It took 102 minutes from the start of `.ci/run` to its end, over the 100 we aim at and inside CI's 120. The macro's rows took 98.5 minutes of it and its planted faults 3.1 minutes, one after the other after the rows. The installs, the builds and the core's own configuration took the rest, under two minutes. CPU a run, from that run's ngspice logs (`python3 scripts/run_times.py build/signoff/sonboost`), with the machine full:

| Bench | Runs | CPU a run, min | shortest to longest, min | CPU in all, min | stopped |
|---|---|---|---|---|---|
| pattern, a reset cycle and 32 accesses | 20 | 17.6 | 10.0 to 20.2 | 351.7 | 1 |
| cellfail, one sample | 430 | 0.5 | 0.4 to 0.8 | 224.5 | 1 |
| model, cell decks and one transistor read | 6 | 6.4 | 5.9 to 7.0 | 38.2 | 1 |
| power-up | 5 | 6.3 | 5.5 to 7.6 | 31.7 | 0 |
| read, three reads | 12 | 2.4 | 2.1 to 2.9 | 28.4 | 2 |
| boost, four codes | 40 | 0.4 | 0.2 to 0.6 | 16.9 | 0 |
| workload, 16 accesses | 1 | 13.1 | 13.1 | 13.1 | 0 |
| standby | 1 | 2.2 | 2.2 | 2.2 | 0 |
| all ngspice runs | 515 | | | 706.7 | 5 |

The offset bench, the RTL bench and the sequencer flow leave no ngspice analysis time, and the table leaves them out. The 706.7 CPU minutes alone need 88 minutes on 8 cores. The largest items are the pattern, with half of the CPU, and the cell-failure bench, whose lean deck saves about a tenth of its cost (Design failures, section Lean cell-failure deck). The read deck's 1 ns step limit, taken after this run, adds about 40 % to each read and to the model's transistor read, about 15 CPU minutes, so the current tree needs about 104 minutes.

The whole run on 21458db, which gave the figures under Results, took 142 minutes, and its ngspice logs give 1,013.8 CPU minutes. Those times do not stand for the run alone. For its first 80 minutes, hand runs of other benches took about 2.4 of the 8 cores beside it, since the kernel's per-session scheduling groups gave the niced hand runs a share of their own. Its pattern parts took 27.3 CPU minutes each on average against 17.6 on 7f1b1f9, with the same decks apart from the read's step limit.

## Drawn core

The core is the 16 x 16 array with its dummy row and its 17-cell replica column in one Magic cell, drawn by layout/core.tcl from the bitcell's sizes in xschem/bitcell.sch. Cells are mirrored about both axes, so wells, rails and contacts are shared and each cell's two halves see the same surroundings. signoff/array.toml holds it to DRC, LVS, extraction and its standby leakage a bit. The core has its layout key in signoff/sonboost.toml, so every macro bench simulates its extracted netlist, wiring included, and fails where the layout is missing. Only the dummy row's replica cell reads on DWL, as in the schematic. The dummy row's access devices end on diffusions of their own, so DWL draws no current from VDD through them. The cell-failure bench alone keeps one real row and a stand-in for the rest with the extracted wire loads, because it runs 430 mismatch samples.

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
| `make crossings` | outside CI: each block's shortest bench at the crossing corners, about 30 minutes on two cores, written to doc/crossings.rst |

`.ci/run` installs what these need and calls `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | levels above the leaves, the drawn core's schematic `core` and the macro `sonboost` |
| rtl/ | the sequencer in SystemVerilog and its timing constraints |
| layout/ | the Magic script of the core |
| benches/ | ngspice decks; the macro decks are written by scripts/macro_benches.py |
| scripts/ | the bench generator, the sequencer's synthesis, its testbench runner and flow, and the core's image |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests, the sequencer's testbenches in tests/rtl/, and the planted faults in tests/faults/ |
| doc/ | design review table, failure notes and the core's image |
