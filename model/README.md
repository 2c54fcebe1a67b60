# Python model

`python3 -m model.bench` is the command of the model bench. At the run's corner it simulates the cell and block decks that model/benches.py writes, fits the model in model/sram.py, runs the committed read deck once, and prints `access_error_pct`, `vmin_v` and `read_energy_fj`. The decks and logs stay in the run's folder.

## Parameters from the benches

| Deck | Circuit | Parameter |
|---|---|---|
| devices | driver cell pulling up and down, row driver pulling its wordline to ground | inverter and row-driver current laws against VDD |
| fo4 | driver cell with a fan-out of four | stage capacitance, so that a stage takes C V / I |
| cell_read | bitcell, both bitlines at VDD, wordline ramped below ground | read current law, wordline level that flips the cell |
| cell_write | bitcell, BL at ground, wordline ramped down from 0.8 V | wordline level that writes the cell, write current |
| capacitance | 16 cells with precharge, mux and write driver; a row of 16 cells with its driver; the replica column; one cap_cmim segment | device capacitance of each line, to which the line's wire is added |
| boost | the committed boost deck | wordline level per code, taken as proportional to VDD |
| replica | replica column from its leaf cells, detector, DONE level shifter | replica path current law |
| sense | sense enable, sense amplifier, output latch, DOUT level shifter and pin buffer | sense path current law |

Every deck runs one copy a supply (0.40 to 0.75 V and the run's VDD), so the laws hold over the whole range at the run's corner.

## Wire loads

The bench takes the wires of the core's lines from the extracted netlist in `$SIGNOFF_NETLIST`, the flat subcircuit `core`. A line's wire is the sum of every capacitor on its node, a coupling capacitor counted in full whatever its other node is. Each wire is counted once, on top of the devices of the capacitance deck, and the gate and replica decks load their lines with the same figures.

| Model line | Core node |
|---|---|
| bitline | BL0 |
| wordline | WL0 |
| dummy wordline | DWL |
| replica bitline | RBL |

The bench's log gives each wire as it was read.

- The bench stops before its first simulation when the netlist is missing, has no subcircuit `core`, has no capacitor on one of these nodes, or has a capacitor line it cannot read.
- A run folder keeps the netlist as `cells.spice`, which the refit of a folder reads again.
- SAE_N runs outside the core, so its wire stays the estimate of `column_periphery_wires` in spice/column_periphery.sp.
- The replica deck loads RBLB with the wire of RBL.
- The core's schematic, spice/core.sp, holds no capacitor, so the model bench stops under `--schematic`.
- BL0 is the edge column, whose wire is about 1 fF lighter than an inner column's.

## Equations

- The access time is the sum of the plan's steps: clock to wordline, wordline, dummy wordline to FIRE, bitline split, replica to DONE, DONE to SAE_N and SAE_N to DOUT. Logic steps count their gates by logical effort in units of a fifth of the fan-out-of-four stage. The wordline is C V / I of the row driver, the split is the replica bitline's capacitance times the detector's offset over the read current at the code's level, and the replica and sense paths take C V / I with the fan-out-of-four capacitance and an effective current law fitted to their decks' times, because the detector's mirror and the sense latch do not scale with VDD as an inverter does.
- A read disturbs a cell when the code's level reaches the flip level of cell_read, and a write fails when it stays above the flip level of cell_write. Each rate is the normal tail of the margin over its sigma. The sigma takes the kit's Pelgrom coefficients for the access device with the pull-down (read) or the pull-up (write), each at unit sensitivity.
- vmin is the lowest VDD, in 5 mV steps, at which some code keeps both rates below 1e-6 a bit and the access within the 100 ns half cycle.
- The read energy on VDD adds the 16 bitlines and the replica bitline split for the wordline's on time, the selected and dummy wordlines, each with its own wire, swung from VDD to the code's level, the code's plates, and 60 periphery stages at the fan-out-of-four capacitance.

## Limits of the first cut

- The write margin is static. The DONE pulse against the flip time is the cellfail bench's.
- The periphery stage count in the read energy is an estimate from the schematics, not a count of switched nodes.
- The unit sensitivities of the margins to each threshold have not been checked against a mismatch run.
