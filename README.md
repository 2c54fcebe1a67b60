# sonboost

sonboost is a 256 x 1 always-on SRAM macro in IHP SG13G2 (sg13_lv MOS) for the sequencer of a power-management chip. Its 6T cells have PMOS access transistors, and the selected wordline is pulled below ground by a Miller booster on cap_cmim. The array runs on VDD from 0.55 to 0.75 V, the sequencer on the 1.08 to 1.32 V logic rail, at 5 MHz from 0 to 85 C.

## Status

No circuit is built yet. Every row of the specification and every part of the macro stands in signoff/pending, which CI prints.

## Results

| Figure | Corner | Source | Run | Value |
|---|---|---|---|---|
| none yet | | | | |

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make` | the main job: builds the macro and runs the pattern bench at typical |
| `make test` | builds everything from source and runs `signoff run` on every configuration in signoff/ |
