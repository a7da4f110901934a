# haifuse

haifuse is the 16-bit eFuse read path of an IHP SG13G2 automotive sensor-interface chip. It reads each fuse against one on-die rppd reference of 2 kOhm with a two-step switched-current (S2I) memory. For every bit the memory first stores the reference current, then the same shared clamp and the same memory transistors carry the fuse current, and only the difference reaches a regenerative current-input latch. The trip point is set by the ratio of fuse to reference, so to first order it does not depend on device matching, supply or temperature.

A replica path stores and compares in the same phases as the main path: a second memory pair on a second clamp, driven by its own op-amp across a reference resistor RrefR that is never switched. The latch compares the main memory's drain X against the replica's drain XR, so what a supply edge, the loop or the switches do to both paths cancels at the latch.

```
                                  VDD                                   VDD
                     haifuse_sense: main pair Mc + Mf    replica pair Mcr + Mfr (same phase lines)
                                  |                                      |
                                  X ------> haifuse_latch <------------- XR
                                  |         regenerative, DOUT           |
 VREF, EN --> haifuse_bias --AOUT--> haifuse_clamp (main)     AOUTR --> haifuse_clamp (replica)
              two op-amps:       |                                       |
              + VREF, - SNS      S --+---------+--- ... ---+             SR, loaded as S
              + VREF, - SNSR         |         |           |             |
              Rref, RrefR, VBF  haifuse_select select 0 ... select 15   haifuse_select (EN)
              REFTOP RRTN       (reference)    |           |             |  SNSR, loaded as SNS
              RREPTOP RREPRTN        SNS ------+--- ... ---+           RrefR (RREPTOP, RREPRTN)
                                           FUSE0 ...  FUSE15
 rtl/haifuse_seq.sv: EN SELREF SEL[15:0] PHC PHF LAT, captures DOUT into Q[15:0], raises DONE
```

Each op-amp forces VREF (0.2 V) across its resistor, sensing it through a sense switch that carries no current, so the on-resistance of the force switch and the clamp's Vgs sit inside the loop. The main loop regulates whichever of Rref and the 16 fuses is selected, and the replica loop regulates RrefR, whose select EN turns on. Both op-amps share VREF and their bias lines. The latch holds X and XR at two copies of the VBF level until the compare, and then integrates their difference for 2.4 to 4 ns before it regenerates.

## Drawn and schematic cells

The clamp, one column select, the sense cell and the latch are drawn, each by a short KLayout script in `layout/` that places the kit's PCells and draws the wires between them (`make layout`, into `build/gds/`). The scripts share the kit's set-up, the layer table and the small drawing helpers in `layout/kit.py`. Each passes signoff's DRC and LVS, and every row of `signoff/haifuse.toml` simulates their extracted netlists (parasitic capacitance). The sense cell's four memories share one row of 3 um fingers with dummy ends, in an order that is its own mirror image, so the main and the replica memory of each kind have one centroid. The replica pair's capacitors and switches are the mirror image of the main pair's about that row, and the phase lines reach both pairs from the same risers. The latch's input pair and its two hold-level copies are common-centroid, and X and XR are routed alike from two mirrored hold switches. The clamp and the select switches have dummy ends. Pictures: `doc/layout_haifuse_*.png` (made by `layout/png.py`).

The bias cell and the control logic of the sense cell and the latch stay schematic. The control logic is two leaf cells of its own, `haifuse_sense_ctl` (phase drivers and their non-overlap) and `haifuse_latch_ctl` (enable, hold, strobe and output), with estimated wire loads of 3 fF on each of their outputs; the drawn blocks take their switch drives from them as ports. The estimated loads of the wires between blocks (column bus S 60 fF, SNS 40 fF, X 15 fF, clamp gate 10 fF, the same again on the replica's lines, VBF 10 fF) stay in `spice/haifuse_top.spice`. The replica's column carries copies of the main column's loads in `haifuse_bias`: its own 10 uA sink, one off force switch and one off sense switch of 16 times the width, and 100 fF for a fuse's pin and wire.

## Results

The figures below come from `.ci/run` on a clean clone of commit 90b7880, which runs `signoff run` on `signoff/haifuse.toml` and the three block configurations, with the drawn clamp, select, sense cell and latch extracted and the bias cell and control cells as schematics: "extracted" in the source column means that mix. The circuits, layouts and sequencer of this commit are those of 90b7880. The nominal sample's threshold row is the exception: it comes from `make threshold-split` on commit 1159047 (`doc/threshold_split.rst`). Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 125 C, bcs passives). Signoff's own table calls a row "met on the schematic" whenever any cell is a schematic.

| figure | bench | source | tt | slow | fast | limit |
|---|---|---|---|---|---|---|
| bit errors of the 16-bit pattern | read | extracted | 0 | 0 | 0 | 0 |
| bit errors under 100 mV p-p VDD and 50 mV p-p VSS bounce, square and slow aggressor | bounce | extracted | 0 | 0 | 0 | 0 |
| bit errors under the square aggressor with its VDD-down edge 0.8 ns before LAT in every bit, 75 ns (unmet) and 25 ns half period | bounce_lat | extracted | | 5, 0 | | 0 at slow |
| cycles from start to done | read | extracted | 60 | 60 | 60 | 64 |
| mean VDD current from start to done | read | extracted | 531.4 uA | 382.7 uA | 779.2 uA | 700 uA at tt |
| logic power of the routed sequencer, larger of the slow and fast corners at OpenSTA's default activity (an estimate) | flow | routed netlist | | | 178 uW | |
| threshold error, mean - 3 sigma to mean + 3 sigma, 30 samples | threshold | extracted | -0.74 to +0.44% | -0.59 to +0.22% | -1.00 to +0.69% | ±2.5% (stretch ±1.5%) |
| threshold error, nominal sample | `make threshold-split` | extracted | -0.32% | -0.19% | -0.13% | |
| bias loop phase margin, worst of reference, 0.5 and 3 Rref, and the replica loop | bias_loop | extracted | 72.5 deg | 74.4 deg | 71.0 deg | 55 deg |
| bias loop phase margin with an open fuse (no row) | bias_loop | extracted | 54.0 deg | 59.8 deg | 53.6 deg | |
| start-up from every node at 0 V, EN to SNS within 1% | startup | extracted | 94.2 ns | 89.2 ns | 119.5 ns | 500 ns |
| trip-point shift after an open, shorted or 3 Rref fuse | recovery | extracted | 0.05% | 0.10% | 0.05% | 0.3% |
| bit errors of the open and shorted bit and of every bit ahead of a searched one | recovery, open_short | extracted | 0 | 0 | 0 | 0 |
| bit 0 from EN low against bit 1 | bit0 | extracted | | 0.10% | | 0.3% at slow |
| bit errors of a read reset in bit 3 and started again | restart | extracted | 0 | | | 0 at tt |
| latch decision at the bounce's lowest supply, X at the rail or ±0.25 uA about balance | latch_low | extracted | | 9.78 ns | | 12.5 ns at slow |
| power-down current (stretch) | powerdown | extracted | | | 4.03 uA | 2 uA at fast |
| S2I residual of the drawn sense cell (main pair) | sense_cell (haifuse_sense) | extracted | +0.01% | -0.30% | +0.24% | ±0.4% |
| S2I residual, main pair less replica (no row) | sense_cell (haifuse_sense) | extracted | -0.000% | -0.002% | -0.000% | |
| latch decision time | latch (haifuse_latch) | extracted | 5.27 ns | 8.42 ns | 3.74 ns | 12.5 ns |
| column settling after the switch-over | column (haifuse_column) | extracted | 9.6 ns | 15.3 ns | 9.3 ns | 25 ns |
| model against transistors on the nominal threshold error | model | model | 0.13% | 0.03% | 0.01% | 0.5% |
| nominal threshold error, model (transistors) | model | model | -0.09% (-0.22%) | -0.16% (-0.19%) | -0.15% (-0.13%) | |
| noise of X - XR referred to the latch input, sigma (estimate from .noise) | model | model | 0.226% | 0.179% | 0.279% | 0.28% (plan) |
| bounce shift, worst before PHF opens plus worst from the fine sample through the latch's aperture | model | model | 0.154 + 0.439% | 0.180 + 0.241% | 0.173 + 0.433% | 0.4 + 0.4% (plan) |
| the same with three sigma of its spread over seeded samples (0.007%) | model | model | 0.614% | 0.442% | 0.627% | |
| misread probability of 0.95 and 1.05 Rref fuses, threshold at ±2.5%, log10 | model | model | -16.46 | -30.26 | -11.05 | -9 |
| latest decision after LAT under a single supply edge, and its margin to the capture | model | model | 6.75 ns, 15.91 ns | 9.99 ns, 12.70 ns | 4.52 ns, 18.14 ns | before the capture |
| failures of the self-checking sequencer bench | logic | Icarus | 0 | | | 0 |
| detailed-route violations; setup and hold slack at slow and fast, 5% derate | flow | routed | 0 | 13.74 ns, 0.430 ns | 14.32 ns, 0.181 ns | 0; no negative slack |

Trip points found on DOUT at the sign-off tolerances are good to about one bracket either way (0.1% of Rref in the threshold search, 0.05% in the first-bit search), because the latch's decision near the trip point depends on the simulator's tolerances (`doc/threshold_split.rst`, "Accuracy of the DOUT search"). The recovery search runs at a relative tolerance of 2e-5 instead of 1e-4: there its four trip points agree at tt and fast and differ by one bracket of 0.05% at slow, and its figure is their largest distance plus one bracket.

The threshold's mean is -0.15% at tt, -0.18% at slow and -0.16% at fast; its split into terms is in `doc/threshold_split.rst`, and the model's terms in `doc/model.rst`. The bounce run measured 100.4 mV and 54.0 mV of bounce at the die at tt, with the closest aggressor edges 1.22 ns from PHF opening, 0.61 ns from the switch-over and 0.75 ns from LAT on the 0.95 and 1.05 Rref bits, and its second read, under an aggressor of 225 ns half period, held the supply low across 11 of the 16 compares.

The read under a square aggressor with a 75 ns half period whose VDD-down edge begins 0.8 ns before LAT crosses half the supply, in every bit, fails at slow: 5 of the 8 one-bits read 0. With a 25 ns half period the word, with a 1.05 Rref fuse in bit 0, reads right. The edge leaves X and XR too close to VDD for the latch's pmos pair at -40 C; the 75 ns row is listed unmet, and `doc/failures.rst` has the cause and the attempts.

The misread row is met on the model at every corner. The model's single edges do not reproduce the stall above, in which one-bits read 0 at slow whatever their margin (of the pattern's eight one-bits, four 1.05 Rref and four 3 Rref fuses, the 5 lost include a 3 Rref one). Under that aggressor the row does not hold at slow: the misread probability there is set by how often a VDD-down edge begins 0.5 to 1.0 ns before LAT crosses half the supply. The model reads a window of single edges from 2 ns before LAT to the decision, and none of them delayed a decision past the capture. One supply edge moves the trip point by at most 0.18% of Rref before PHF opens and 0.44% from the fine sample through the latch's aperture (model, three corners), against a plan of 0.4% each, so edges 1.5 to 2 ns after LAT, before the strobe, exceed that window's budget at tt and fast while the sum stays within 0.8%, and the noise of X - XR is at most 0.28%; `doc/model.rst` and `doc/bounce_transfer.rst` give the figures and how they are made.

The sequencer's self-checking bench (`make logic-bench`, Icarus) reads random words, all-0 and all-1 words and marginal fuses through the behavioural model of the read path (`rtl/haifuse_read_model.sv`; its DOUT timing is the sequencer bench's, not the macro's), starts while busy and resets in the middle of a read; it reports no failure, and the reset test no unknown output. The logic draws no current in the ngspice runs, because it runs in Icarus through d_cosim, so the supply current above is the analog read path alone; its own power is the flow's estimate beside it.

### Runs outside CI

| run | what it does | result |
|---|---|---|
| `make bounce-transfer` | the trip point under single supply edges, a 2 ns grid over the 15 ns before PHF opens and before LAT and a 4 ns grid back to PHF opening, each window's worst point refined to 0.1 ns, at tt, slow and fast, then three seeded samples at the worst corner | `doc/bounce_transfer.rst`, commit 1159047: at most 0.18% before PHF opens and 0.31% before LAT, spread 0.007% over the samples at fast |
| `make bounce-sweep` | nine bits with marginal ones around a 3 Rref and an open fuse under square aggressors of half periods from 8 to 80 ns, each at eight delays over one period | 0 misreads of 72 reads in each of the 15 runs at tt, slow and fast, commit 1159047 |
| `make crossings` | each block's shortest bench at the crossings of the ranges, the threshold and the read at some | `doc/crossings.rst` |
| `make threshold-split` | the threshold bench on the nominal sample at each corner | `doc/threshold_split.rst` |

Rows that are not met or not built yet are listed, each with its reason, in `signoff/pending`, which `make check` prints before the sign-off runs. A clean clone of commit 1565142 passed `.ci/run` in 32 minutes (1938 s) on 8 cores with an empty HOME. Its sign-off run of `signoff/haifuse.toml` was SIGNOFF OPEN, with `bounce_after_lat_75` its only miss, as listed, and the three block configurations were SIGNOFF PASS. CI aims at 30 minutes, so the aim is not met (see `signoff/pending`).

## Use

The project needs these tools on the machine: `signoff` (the sign-off command, which runs every bench at every corner and judges the specification's rows; only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`), Icarus Verilog 13, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, and Python 3 with pytest. `make datasheet` also needs matplotlib for `$PYTHON_EXE`.

| command | what it does |
|---|---|
| `make check` | the layouts, the sequencer's reset testbench, the Python tests and `signoff run` on each configuration in `signoff/` (this is the test command that CI runs) |
| `make layout` | draws the four cells into `build/gds/` |
| `make read` | reads the 16-bit pattern at tt with the transistors and the sequencer in d_cosim, then prints the word |
| `signoff sim signoff/haifuse.toml BENCH --corner tt` | one bench at one corner, while designing |
| `make logic-bench` | the sequencer's self-checking bench and its reset test in Icarus |
| `make flow` | the sequencer through the kit's stock OpenROAD flow at 20 MHz, slow and fast corners, 5% derate |
| `make datasheet` | the plots of `doc/datasheet.rst` into `doc/plots/`, from a sign-off run (`SIGNOFF_RUN`), the bounce transfer run and two short runs at tt |
| `make bounce-transfer`, `make bounce-sweep`, `make crossings`, `make threshold-split` | the runs outside CI above |

## Files

| path | contents |
|---|---|
| `spice/` | one subcircuit a block: `haifuse_bias`, `haifuse_clamp`, `haifuse_select`, `haifuse_sense`, `haifuse_sense_ctl`, `haifuse_latch`, `haifuse_latch_ctl`, and `haifuse_top`, which joins them |
| `layout/` | the drawing scripts of the clamp, the select, the sense cell and the latch, `kit.py`, which they share, and `png.py`, which makes the pictures in `doc/` |
| `rtl/haifuse_seq.sv` | the sequencer |
| `rtl/haifuse_read_model.sv` | behavioural model of the analog read path for the sequencer's bench; its DOUT timing is not the macro's |
| `model/` | the Python model of threshold error and misread probability and its block decks |
| `flow/` | the script and settings that take the sequencer through the OpenROAD flow |
| `benches/` | ngspice decks and fixtures (supply and package, fuse column, VREF source, sequencer in d_cosim), the shared trip-point search, the command benches `read.py` and `search.py`, and the configurations of the runs outside CI |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | Python tests of the bench measurements, the sequencer's testbench and the planted faults |
| `doc/` | datasheet and its plots (`datasheet_plots.py` makes them), design review, design failures, model, bounce transfer, threshold split, crossings, run time of the searches and reads, layout pictures |
