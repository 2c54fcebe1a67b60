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
 DOUT <-- buffer <- level_up <----------+--  16 x 16 6T-PA array          replica column (2 cells on DWL)
                         |              |        |                                  | detector
                         +-- DONE <- level_up <--|----------------------------------+
                                        |   precharge, write drivers, 8 x (2:1 mux, StrongARM), output latch
```

## How it works

A strobe sampled at the rising CLK edge starts an access, which ends at the falling edge. Precharge fills the low half of the cycle.

- The selected row and the dummy wordline fall together. The booster watches the dummy wordline and, once it is near ground, switches the cap_cmim segments that BOOST selects, which pulls VBOOST and the selected row below ground.
- Two replica cells on the dummy wordline discharge the replica bitline. Its detector raises DONE, which reaches VDDL through a cross-coupled level shifter.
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

Address, data, code and strobes are set up 20 ns before the rising CLK edge and may change 0.3 ns after it. The pattern and read benches drive every input at exactly those limits, with the opposite values outside the window. The input latch alone needs 10.5 ns of setup and has a hold of -7.5 ns at ss_cold (a helper bench of the latch, not a committed run), so the required hold is negative.

## Results

Every figure below comes from the schematic with estimated wire loads. The runs are `signoff sim signoff/sonboost.toml BENCH --corner tt`, one corner at a time. The figures at every corner come from `make test` (`signoff run signoff/sonboost.toml`), whose report lands in build/signoff/sonboost/report.json, and every row it misses stands in signoff/pending with its best figure.

| Figure | Row | Corner | Value | Limit |
|---|---|---|---|---|
| boost level, code 10, 0.55 V | boost_level | tt | -84.5 mV | -150 to -50 mV |
| boost level, code 10, 0.75 V | boost_level | tt | -108.5 mV | -150 to -50 mV |
| smallest code step, 0.55 V | boost_monotonic | tt | 43.9 mV | at least 1 mV |
| selected row at FIRE, 0.55 V | own aim | tt | 4.9 mV | under 30 mV |
| read access, VDDL 1.08 and 1.32 V | read_access | tt | 20.4 and 19.8 ns | 60 ns (binding at ss_cold) |
| bitline differential at SAE, 0.55 V | bitline_differential | tt | 176 mV | at least 100 mV |
| wordline at SAE, 0.55 and 0.75 V | boost_hold | tt | -78.9 and -105.1 mV | -150 to -50 mV |
| SAE after the replica trips, 0.55 and 0.75 V | sense_after_replica | tt | 2.1 and 0.84 ns | at least 0 |
| active power, both rails, 16 accesses at 0.6 V | active_power | tt | 3.77 uW | 5 uW |
| power-up in both rail orders, RD with WR, code 00 reads | powerup_errors (own) | tt | 0 errors | 0 |
| standby leakage a bit, clock stopped | standby_leakage | tt / ff_hot | 0.047 / 4.18 nA | 3 nA (binding at ff_hot) |
| logic-rail standby current | printed beside it | ff_hot | 142 nA | none |
| written cell's flip time and DONE pulse, one sample | write_pulse_margin | sf_cold | 4.0 and 13.1 ns | pulse at least twice the flip |
| the same | write_pulse_margin | fs_hot | 7.9 and 12.5 ns | pulse at least twice the flip |

The standby figure at ff_hot misses its limit and the write pulse at fs_hot misses our own margin. Both are in signoff/pending and belong to the corner work.

## Run times

On this 8-core machine, with one ngspice thread a run:

| Bench | CPU a run at tt |
|---|---|
| pattern, 130 cycles | about 15 s a cycle on its first ten cycles |
| read, three reads | about 4 minutes |
| cellfail, one sample | 45 to 50 s |
| boost, four codes | under a minute |

A macro cycle at the sign-off tolerance (reltol 1e-4) took about 35 s, so the pattern deck loosens its own tolerances (Design failures, section Pattern bench time).

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list, signoff/pending, which CI prints. The image's ngspice, xschem, Yosys (with the kit's sg13g2_stdcell), Magic, OpenROAD and Icarus are used where they lie.

## Commands

| Command | What it does |
|---|---|
| `make` | the main job: builds the netlists and the sequencer, writes the macro benches and runs the 128-access pattern at typical |
| `make test` | builds everything from source, runs the unit tests and `signoff run` on every configuration in signoff/ |

`.ci/run` installs what these need and calls `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | levels above the leaves, and the macro `sonboost` |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks; the macro decks are written by scripts/macro_benches.py |
| scripts/ | the bench generator and the sequencer's synthesis |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, and the planted faults in tests/faults/ |
| doc/ | design review table and failure notes |
