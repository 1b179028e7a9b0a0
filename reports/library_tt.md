Library run at tt on the extracted netlists: `nudge library --corner tt --group 'first cells' --workers 8`, commit 77f90e4, 2026-12-21, 8 workers; input digest sha256:8187d4a4ecbb603196ffa89442636504d13384d6fccc4324ebe91a38763f2466.

# Library at tt

Written by `nudge library`, which characterised the cells below into build/library/tt, played back their logical effort and ran signoff. A held-out or node figure is the worst over the cell's arcs as a multiple of the gate (3.5 % or 1.5 ps, whichever is larger), with its arc and error. The digest of a cell is the sha256 of its cell group in the written Liberty, so one cell rebuilt with `make library CORNER=tt CELLS=...` can be compared with it.

## Inputs

`nudge library --check` computes the same digest from the inputs as they stand and compares it with the first line.

| input | sha256 |
|---|---|
| code, deck templates and locked packages | `6b405ae66617e9ba349390e3f1c8833e5ec94c395411da49540f97e6c8241178` |
| kit models, Liberty and LEF at tt | `cc4f9253c9085f4f8f130d2f25bf9152cc62d883af76f29be64bccf6058df321` |
| kit CDL | `c5ad822d02fcd67ce5c387346cd3f89f05e21624725825773d51a5ac338d7091` |
| ngspice version | `fcecebe16697e1e88431d74c03077aedfae5d702661a3fed1cc0638512bfee8c` |
| locked limits | `affc6699d8df87ba576daa30643f756812b1473b02c27b42e54fa3ad85d47d78` |
| library configuration | `92d8f3dc9787633040913a05fe2f7ce67ef9978be5ce7cfffaa06f4848ed4725` |
| recorded held-out cases at tt | `5dda636c61474ccd6c13a93faa0a769eef1179402084513d73577c5ba8f222bc` |
| extracted netlists of the 6 cells | `e65a0e20f09dfa4d45c5375deb980e2c9d270a0156463833885d80c4c0060a9b` |

## Cells

| cell | arcs | side states | points (all arcs) | held-out worst | node worst | written | sha256 of the cell group |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 89 (median 89) | 0.16x (A-Y, +0.63 %, +0.241 ps) | 0.12x (A-Y, +1.09 %, +0.184 ps) | yes | `3ced090fed7e4394eebc7f807755d3e7b4538fd3e89029537d9cf9fced5894b5` |
| sky130_fd_sc_hd__nor2_8 | 2 | 2 | 182 (median 91) | 0.25x (B-Y, +0.87 %, +0.465 ps) | 0.25x (B-Y, +8.24 %, +0.375 ps) | yes | `e99c8ee1d2b96f53050e66f35efb9b4c786360800d6eeaa27a1a434e05c4d1ee` |
| sky130_fd_sc_hd__nand2_4 | 2 | 2 | 182 (median 91) | 0.21x (A-Y, +0.74 %, +1.180 ps) | 0.27x (A-Y, +1.08 %, +0.409 ps) | yes | `dc25d932d6c3d48d12c890ec208853f08b5b9b50a4fcedb20fa225959d72026a` |
| sky130_fd_sc_hd__a22oi_2 | 4 | 12 | 332 (median 83) | 0.24x (A2-Y, +0.83 %, +1.392 ps) | 0.22x (A2-Y, +0.78 %, +1.836 ps) | yes | `6ce9529a59bdf53871195c457da6d8883e8f6a4616f8aa37c10d1b986a8a9c47` |
| sky130_fd_sc_hd__mux2i_1 | 3 | 6 | 243 (median 81) | 0.20x (A0-Y, +0.68 %, +1.063 ps) | 0.21x (S-Y, +0.73 %, +0.851 ps) | yes | `c07dd48bd1f9e59e44ec21502a11a42d25093ee324d132b9a699a9f443350ff3` |
| sky130_fd_sc_hd__fa_1 | 6 | 18 | 486 (median 81) | 0.26x (CIN-SUM, +0.92 %, +3.141 ps) | 0.27x (A-SUM, +0.96 %, +2.745 ps) | yes | `79e110c7bc285c8739f1ad85374d238fdb8d78d856005827212c990d237d71e9` |

## Signoff

`signoff run signoff/library.toml`, which judges every corner of that configuration with a lib, ended with: SIGNOFF OPEN library (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults

## Our tables against the kit's

From the reference check of the same signoff run.

| table | timing sense | entries | median % | signed median % | 90th percentile % | worst % | 0–2 % | 2–5 % | 5–10 % | 10–20 % | 20–50 % | >50 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | negative_unate | 4056 | 7.60 | +4.31 | 20.62 | 59.53 | 545 | 813 | 1186 | 1082 | 412 | 18 |
| cell_rise | positive_unate | 1043 | 11.21 | +11.07 | 15.79 | 20.74 | 109 | 81 | 194 | 657 | 2 | 0 |
| cell_fall | negative_unate | 4056 | 3.66 | +0.54 | 15.35 | 225387.12 | 1173 | 1395 | 889 | 285 | 154 | 160 |
| cell_fall | positive_unate | 1043 | 9.04 | +9.04 | 13.86 | 29.45 | 26 | 117 | 513 | 358 | 29 | 0 |
| rise_transition | negative_unate | 4056 | 8.22 | +2.47 | 26.89 | 73.84 | 483 | 1001 | 895 | 993 | 652 | 32 |
| rise_transition | positive_unate | 1043 | 10.65 | +10.65 | 14.52 | 18.76 | 4 | 105 | 305 | 629 | 0 | 0 |
| fall_transition | negative_unate | 4056 | 4.21 | -0.74 | 16.63 | 42.87 | 1071 | 1229 | 839 | 642 | 275 | 0 |
| fall_transition | positive_unate | 1043 | 5.78 | +5.78 | 16.64 | 33.64 | 181 | 313 | 174 | 318 | 57 | 0 |
| all |  | 20396 | 6.38 | +3.04 | 18.65 | 225387.12 | 3592 | 5054 | 4995 | 4964 | 1581 | 210 |

The signed median is that of (own − kit) / |kit|, below zero where our tables are faster. The bins count entries by error, each holding errors above its lower edge up to and including its upper edge.
