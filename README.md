# sonboost

sonboost is a 256 x 1 always-on SRAM macro in IHP SG13G2 (sg13_lv MOS) for the sequencer of a power-management chip. Its 6T cells have PMOS access transistors, and the selected wordline is pulled below ground by a Miller booster on cap_cmim. The array runs on VDD from 0.55 to 0.75 V, the sequencer on the 1.08 to 1.32 V logic rail, at 5 MHz from 0 to 85 C.

## Status

The 6T cell with PMOS access, the row driver on VBOOST and the Miller booster on cap_cmim are drawn as xschem schematics, and the boost bench holds them to the boost rows. The rest of the macro is not built yet. Every unmet row and every unbuilt part stands in signoff/pending, which CI prints.

## Results

| Figure | Corner | Source | Run | Value |
|---|---|---|---|---|
| boost level, code 10, 0.55 V | tt | schematic | `signoff sim signoff/sonboost.toml boost --corner tt` | -92.8 mV |
| boost level, code 10, 0.75 V | tt | schematic | same run | -127.1 mV |
| boost level, code 10, worst | ff_hot at 0.55 V | schematic | `signoff run signoff/sonboost.toml` | -54.3 mV (limit -150 to -50 mV) |
| smallest code step | ff_hot at 0.55 V | schematic | same run | 37.1 mV |
| boost sigma, 30 samples | tt | schematic | same run | 1.17 mV (limit 15 mV) |
| row far end at FIRE, code 10, 0.55 V | tt | schematic | first run | 9.0 mV (aim under 30 mV) |

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make` | the main job: builds the netlists and runs the boost bench at typical (the pattern bench takes its place once the macro is built) |
| `make test` | builds everything from source and runs `signoff run` on every configuration in signoff/ |
