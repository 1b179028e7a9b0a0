Library run at ss on the extracted netlists: `nudge library --corner ss --group 'first cells' --workers 8`, commit 77f90e4, 2026-12-21, 8 workers; input digest sha256:20eee59d08c50ad080127a3db2aada80f5769c4b79595521f8a0ed79346aa0b3.

# Library at ss

Written by `nudge library`, which characterised the cells below into build/library/ss, played back their logical effort and ran signoff. A held-out or node figure is the worst over the cell's arcs as a multiple of the gate (3.5 % or 1.5 ps, whichever is larger), with its arc and error. The digest of a cell is the sha256 of its cell group in the written Liberty, so one cell rebuilt with `make library CORNER=ss CELLS=...` can be compared with it.

## Inputs

`nudge library --check` computes the same digest from the inputs as they stand and compares it with the first line.

| input | sha256 |
|---|---|
| code, deck templates and locked packages | `6b405ae66617e9ba349390e3f1c8833e5ec94c395411da49540f97e6c8241178` |
| kit models, Liberty and LEF at ss | `cc4ad7e16b4b64d2fd4e8e723a83f578de7402bf1c810c433410d3f4742d8874` |
| kit CDL | `c5ad822d02fcd67ce5c387346cd3f89f05e21624725825773d51a5ac338d7091` |
| ngspice version | `fcecebe16697e1e88431d74c03077aedfae5d702661a3fed1cc0638512bfee8c` |
| locked limits | `affc6699d8df87ba576daa30643f756812b1473b02c27b42e54fa3ad85d47d78` |
| library configuration | `92d8f3dc9787633040913a05fe2f7ce67ef9978be5ce7cfffaa06f4848ed4725` |
| recorded held-out cases at ss | `1b5945f23f35f3bc97f51eb586f61df5f92141f0580a8d4fcc3d1c91455161dd` |
| extracted netlists of the 6 cells | `e65a0e20f09dfa4d45c5375deb980e2c9d270a0156463833885d80c4c0060a9b` |

## Cells

| cell | arcs | side states | points (all arcs) | held-out worst | node worst | written | sha256 of the cell group |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 93 (median 93) | 0.18x (A-Y, +0.63 %, +3.091 ps) | 0.32x (A-Y, +1.11 %, +0.946 ps) | yes | `3490ff6d922498e87c1274385eab8db047b79cf619b56cd63138ac864c2a2f96` |
| sky130_fd_sc_hd__nor2_8 | 2 | 2 | 192 (median 96) | 0.30x (A-Y, +1.04 %, +1.022 ps) | 0.77x (B-Y, +2.69 %, +1.192 ps) | yes | `a77ec6554947b10e0ce88fc82e9f9857a47de55691da9e1e7a3d8c647b6230ae` |
| sky130_fd_sc_hd__nand2_4 | 2 | 2 | 189 (median 94.5) | 0.41x (B-Y, +1.43 %, +7.426 ps) | 0.54x (A-Y, +3.36 %, +0.808 ps) | yes | `1a04fbde6e0073a53b9a57dcf8d3600f989ceec79a4b39e0c5da8d850623c3d6` |
| sky130_fd_sc_hd__a22oi_2 | 4 | 12 | 364 (median 91) | 0.29x (B2-Y, +1.02 %, +1.422 ps) | 0.23x (A2-Y, +0.79 %, +1.531 ps) | yes | `58ce67aae50c0699ef39393c9f2dda4add09bcb0e19c0bcffa99970f26c6bc93` |
| sky130_fd_sc_hd__mux2i_1 | 3 | 6 | 251 (median 81) | 0.27x (S-Y, +0.94 %, +5.918 ps) | 0.17x (S-Y, +0.59 %, +0.667 ps) | yes | `d6c21f63954e475917ee24f8838a1de23280627f047cbc09a29890490463d548` |
| sky130_fd_sc_hd__fa_1 | 6 | 18 | 563 (median 94.5) | 0.30x (CIN-SUM, +1.06 %, +0.683 ps) | 0.33x (CIN-SUM, +1.14 %, +0.706 ps) | yes | `7753b4ee5baef133c134cd99de45b0b65ceef6fd8fe00290f8408f2ad41eb2b6` |

## Signoff

`signoff run signoff/library.toml`, which judges every corner of that configuration with a lib, ended with: SIGNOFF OPEN library (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults

## Our tables against the kit's

From `signoff run signoff/reference_ss.toml --only reference,arcs,liberty` (SIGNOFF FAIL reference_ss (not signed off): 1 passed; failed: reference; open: liberty; not run: lock, logic, spec, rebuilt, goals, faults), a measurement that gates nothing: signoff/library.toml gives corner ss no lib.

| table | timing sense | entries | median % | signed median % | 90th percentile % | worst % | 0–2 % | 2–5 % | 5–10 % | 10–20 % | 20–50 % | >50 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | negative_unate | 5455 | 6.78 | -2.23 | 24.19 | 179.01 | 960 | 1260 | 1342 | 1127 | 687 | 79 |
| cell_rise | positive_unate | 1482 | 2.30 | -1.94 | 15.27 | 55.51 | 681 | 356 | 106 | 233 | 96 | 10 |
| cell_fall | negative_unate | 5455 | 21.48 | -21.48 | 41.54 | 145.34 | 0 | 0 | 22 | 2289 | 2817 | 327 |
| cell_fall | positive_unate | 1482 | 14.10 | -13.44 | 18.56 | 45.51 | 20 | 136 | 290 | 937 | 99 | 0 |
| rise_transition | negative_unate | 5455 | 8.92 | -5.16 | 25.13 | 61.29 | 740 | 1088 | 1063 | 1808 | 743 | 13 |
| rise_transition | positive_unate | 1482 | 1.91 | -1.86 | 9.95 | 11.67 | 798 | 356 | 182 | 146 | 0 | 0 |
| fall_transition | negative_unate | 5455 | 11.42 | -10.11 | 26.13 | 36.41 | 236 | 710 | 1508 | 1322 | 1679 | 0 |
| fall_transition | positive_unate | 1482 | 16.44 | -16.41 | 26.57 | 27.86 | 41 | 60 | 248 | 579 | 554 | 0 |
| all |  | 27748 | 11.62 | -10.04 | 26.95 | 179.01 | 3476 | 3966 | 4761 | 8441 | 6675 | 429 |

The signed median is that of (own − kit) / |kit|, below zero where our tables are faster. The bins count entries by error, each holding errors above its lower edge up to and including its upper edge.
