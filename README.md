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

Every figure below comes from the schematic with estimated wire loads. Two kinds of run made them:

- single benches at tt, `signoff sim signoff/sonboost.toml BENCH --corner tt`;
- a whole `signoff run signoff/sonboost.toml` on a clean clone of commit c6067ec, stopped after its boost, read and cell-failure benches had run at every corner (called "the clone run" below). Its cell-failure deck still compared the written bit with a residue of 1e-16, so its failure counts below were taken from the cell states that the run printed.

| Figure | Row | Worst corner | Value | Limit | Run |
|---|---|---|---|---|---|
| boost level, code 10 | boost_level | ff_hot, 0.55 V | -43.6 mV (missed; tt -84.5 mV, deepest -124.3 mV at ss_cold, 0.75 V) | -150 to -50 mV | clone run |
| boost sigma, 30 samples | boost_sigma | tt | 0.97 mV | 15 mV | clone run |
| smallest code step | boost_monotonic | ff_hot, 0.55 V | 35.8 mV | at least 1 mV | clone run |
| selected row at FIRE | own aim | sf_cold, 0.55 V | 13.4 mV | under 30 mV | clone run |
| read access | read_access | ss_cold, 0.55 V | not measured: the read of a 0 after a 1 leaves DOUT high (tt 20.0 ns, sf_cold 21.9 ns) | 60 ns | clone run |
| bitline differential at SAE | bitline_differential | ss_cold, 0.55 V | 149.9 mV | at least 100 mV | clone run |
| wordline at SAE | boost_hold | ff_hot, 0.55 V and ss_cold, 0.75 V | -66.9 and -116.0 mV | -150 to -50 mV | clone run |
| SAE after the replica trips | sense_after_replica | ff_hot, 0.75 V | 0.60 ns | at least 0 | clone run |
| cell failures, 200 samples | cell_failures | sf_cold | 0, read-disturb peak at most 44 mV | 0 | clone run |
| cell failures | cell_failures | fs_hot | a failed write in the first sample | 0 | clone run |
| DONE pulse over flip time | write_pulse_margin (own) | sf_cold / fs_hot | 2.24 / 1.42 | at least 2 | clone run |
| sense offset sigma, 30 samples | sense_offset_sigma | tt | 10.0 mV | 15 mV | offset bench at tt, first cut of the column path |
| active power, 16 accesses at 0.6 V | active_power | tt | 3.77 uW | 5 uW | workload at tt |
| standby leakage a bit, clock stopped | standby_leakage | ff_hot | 4.18 nA (missed; tt 0.047 nA) | 3 nA | standby at ff_hot and tt |
| logic-rail standby current | printed beside it | ff_hot | 142 nA | none | standby at ff_hot |
| power-up, RD with WR, code 00 reads | powerup_errors (own) | tt | 0 errors | 0 | powerup at tt |

The missed rows stand in signoff/pending with these figures, and belong to the corner work. The pattern bench has no figure yet. Its transient stopped on a collapsed time step at every corner in the clone run, and at 14.3 us at tt with the tolerance it has now (Design failures, section Pattern bench time), so pattern_typical and pattern_corners stand in signoff/pending. The read, power-up and workload benches read every word right at tt.

## Run times

On this 8-core machine, with one ngspice thread a run:

| Bench | CPU a run at tt |
|---|---|
| pattern, 130 cycles | about 19 s a cycle on its first ten cycles at reltol 5e-4; the whole run has not finished yet |
| read, three reads | about 4 minutes |
| cellfail, one sample | 45 to 50 s |
| boost, four codes | under a minute |

A macro cycle at the sign-off tolerance (reltol 1e-4) took about 35 s, so the pattern deck loosens its own tolerances (Design failures, section Pattern bench time).

## Drawn core

The core is the 16 x 16 array with its dummy row and its 17-cell replica column in one Magic cell, drawn by layout/core.tcl from the bitcell's sizes in xschem/bitcell.sch. Cells are mirrored about both axes, so wells, rails and contacts are shared and each cell's two halves see the same surroundings. signoff/array.toml holds it to DRC, LVS, extraction and its standby leakage a bit. The macro's benches still simulate the schematic array with estimated wire loads.

![Drawn core](doc/core_layout.png)

The image is written by `$PYTHON_EXE scripts/core_image.py` from the GDS that `make layout` draws.

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list, signoff/pending, which CI prints. The image's ngspice, xschem, Yosys (with the kit's sg13g2_stdcell), Magic, KLayout, Icarus Verilog and OpenROAD with its flow scripts are used where they lie.

## Commands

| Command | What it does |
|---|---|
| `make` | the main job: builds the netlists and the sequencer, writes the macro benches and runs the 128-access pattern at typical |
| `make test` | builds everything from source (netlists, sequencer, core layout, benches), runs the unit tests and `signoff run` on every configuration in signoff/ |
| `make layout` | draws the core into build/layout/core.gds |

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
