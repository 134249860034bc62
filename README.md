# Daslice

Daslice is a SKY130 library of bit-slice cells for approximate ripple-carry adders. Each slice holds one bit of an adder at a fixed slice pitch of 3.40 um, so slices stack into a column with no routing between them. The low bits of a column can be approximate full adders on their own reduced supply, behind a level shifter and an isolation cell. Every layout is generated in Python on klayout.db from the rule table in `rules/slice.toml`, with device generators of our own in `daslice/devices.py`.

## Cells

| Cell | COUT | S | Transistors (paper) | Size (um) | Area (um2) |
|---|---|---|---|---|---|
| daslice_cma | majority(A, B, CIN) | A xor B xor CIN | 28 (28) | 10.12 x 3.40 | 34.4 |
| daslice_afa4 | A B | (A xor B) + CIN | 16 (17) | 7.36 x 3.40 | 25.0 |
| daslice_afa5 | A B | not (A B) | 8 (6) | 4.14 x 3.40 | 14.1 |
| daslice_afa6 | A (B + CIN) | (A xor B) + CIN | 18 (19) | 8.28 x 3.40 | 28.2 |
| daslice_ama1 | A CIN + B | (A xnor B) CIN | 20 (20) | 8.28 x 3.40 | 28.2 |
| daslice_loa | A B | A + B | 12 (12) | 5.52 x 3.40 | 18.8 |

| Boundary cell | Function | Supplies | Transistors | Size (um) | Area (um2) |
|---|---|---|---|---|---|
| daslice_lsbuf_lh | X = A, from the swing of VDDL to that of VDD | VDDL, VDD | 14 | 8.74 x 3.40 | 29.7 |
| daslice_iso0 | X = A and not ISO | VDD | 8 | 4.14 x 3.40 | 14.1 |

The functions are those of Table 1 and equations 1 to 3 of the approximate arithmetic paper, and the transistor counts in brackets are the paper's. Areas are signoff's `CELL.area_um2` figures from `signoff run signoff/daslice.toml`. For comparison, sky130_fd_sc_hd__fa_1 is 20.0 um2, but its row is 2.72 um high and it relies on separate tap cells, while each slice carries its own taps.

Every slice is static CMOS of our own, and every output leaves through an inverter or a gate sized for 5 fF:

- daslice_afa4 and daslice_afa6 form an inverted carry (a NAND2, or A (B + CIN) in one gate), invert it to COUT, and feed it to a sum gate SUMB = not (CIN + (A + B) COUTB), followed by an inverter. With CIN = 0 the inverted carry is not (A B), so this gives (A xor B) + CIN.
- daslice_ama1 forms not (A CIN + B) with B's transistors doubled for carry speed, and SUMB = not (CIN (A B + COUTB)).
- daslice_afa5 is a NAND2 with two inverters after it. The paper's six transistors take S straight from the NAND, which cannot keep its rise and fall within 0.25 of each other on VDDL when A and B arrive at the swing of VDD.
- daslice_loa is a NAND2 and a NOR2, each followed by an inverter.

The approximate slices run on VDDL in the low rows of a column but take A and B at the swing of VDD, and they also run on VDD in the single-supply columns. One sizing serves both, so each slice is sized in four corners: tt (1.80 V, 25 C) and ss (1.60 V, 100 C), and the same processes with the cell on 1.20 V and 1.08 V while A and B swing to 1.80 V and 1.60 V.

### Rise and fall balance

The worst rise/fall mismatch of either output, |tr - tf| / max(tr, tf), over every input change with a 50 ps ramp and 5 fF on each output. The schematic figures come from `bash benches/sizing/run.sh`, the extracted ones from `bash benches/sizing/run.sh --extracted` after `signoff extract signoff/daslice.toml`. The specification bounds it at 0.25.

| Cell | tt | ss | tt, VDDL | ss, VDDL | tt, extracted | ss, extracted | tt VDDL, extracted | ss VDDL, extracted |
|---|---|---|---|---|---|---|---|---|
| daslice_cma | 0.127 | 0.034 | | | 0.134 | 0.039 | | |
| daslice_afa4 | 0.215 | 0.225 | 0.101 | 0.118 | 0.176 | 0.198 | 0.142 | 0.197 |
| daslice_afa5 | 0.174 | 0.176 | 0.123 | 0.168 | 0.162 | 0.166 | 0.127 | 0.181 |
| daslice_afa6 | 0.231 | 0.250 | 0.242 | 0.119 | 0.140 | 0.176 | 0.210 | 0.163 |
| daslice_ama1 | 0.056 | 0.121 | 0.179 | 0.174 | 0.076 | 0.144 | 0.174 | 0.136 |
| daslice_loa | 0.168 | 0.185 | 0.114 | 0.137 | 0.140 | 0.161 | 0.162 | 0.174 |

Signoff judges the bound with its own bench, `slices` (`benches/slices/slices.sp` on VDD and `slices_low.sp` on VDDL), on the extracted slices at all four corners. In `signoff run` of both configurations in CI at bb31f33 the worst output is daslice_afa4's COUT at ss on VDD (0.199) and daslice_afa6's COUT at tt on VDDL (0.211). The bench's delays agree with the sizing deck's within 1% where both measure the same change.

The AFA4, AFA6 and LOA widths were balanced on the extracted netlist, where the wiring on the inner nodes slows the low corners, so their schematic figures sit closer to the bound than the extracted ones.

### Carry and sum delay

Slowest carry stage in an eight-stage chain, each stage loaded by the next one's CIN, and the slowest S delay over every input change of the sizing deck, both at ss after extraction (`bash benches/sizing/run.sh --extracted`). The plan budgets a carry stage at 350 ps on VDD and 800 ps on VDDL and a sum stage at 400 ps, which is where the column skew bounds come from.

| Cell | Carry stage, VDD | Carry stage, VDDL | Slowest S, VDD | Slowest S, VDDL |
|---|---|---|---|---|
| daslice_cma | 254 ps | | 473 ps | |
| daslice_afa6 | 360 ps | 956 ps | 513 ps | 1368 ps |
| daslice_ama1 | 270 ps | 687 ps | 408 ps | 1177 ps |

The AFA6 carry misses its stage budget on both supplies. A faster carry inverter puts COUT's mismatch over 0.25, because B reaches the series pfets of the carry gate late in its ramp on VDDL. The slowest S delay is over the sum-stage budget for daslice_cma, daslice_afa6 and daslice_ama1 (and daslice_afa5, 404 ps), although it is taken over every input change and not only from the carry. Both misses are listed in `signoff/pending`. The skew rows of the CI columns, which the budgets were set for, are met all the same, the nearest being 5262 ps in daslice_rca8_afa6_nab4 at ss against 6000 ps in `make signoff` at 3d8ec59. In the study, daslice_rca8_afa4_nab1, _afa5_nab1 and _afa5_nab2 exceed their 3000 ps at ss (see Columns).

### Pins

Each cell has its views side by side in `cells/CELL/`: a hand-written CDL schematic and a Verilog model whose function comes from the equations of the approximate arithmetic paper. The model's specify block is not written by hand. `python -m daslice.characterize.specify` takes each arc's cell_rise and cell_fall from the typical Liberty at the bench point (50 ps input slew, 5 fF load), interpolating between grid points where needed, and signoff's rebuilt check requires the committed models to equal those that `make verilog` writes to build/verilog. The approximate slices have a second model in `cells/CELL/low/` with the delays of the typical VDDL Liberty, for the low rows. LEF files are in `lef/`, written by the generators.

| Pin | Layer | Place |
|---|---|---|
| A, B | met3 | tracks at y = 1.02 and 1.70 um, from the left edge |
| S | met3 | track at y = 2.38 um, to the right edge |
| CIN | met2 | carry track at x = 1.15 um, bottom edge (not on daslice_afa5 and daslice_loa) |
| COUT | met2 | carry track at x = 1.15 um, top edge |
| VSS, VDD | met1 | rails at the bottom and the top of the row |

### Level shifter

daslice_lsbuf_lh takes A at the swing of VDDL and gives X = A at the swing of VDD. Two inverters on VDDL make AN and AD from A. Q and QN are the nodes of a latch on VDD, and an inverter on QN drives X. Each branch of the latch has a one-finger pull-down and, above its cross-coupled pfet, a series pfet gated by the same VDDL signal: AD drives MN3 and MS5 on the QN side, AN drives MN4 and MS6 on the Q side. When a pull-down turns on, its series pfet sees only VDD - VDDL of gate drive (0.60 V at tt, 0.52 V at ss), so the pull-down has almost nothing to overcome, and the cross-coupled pfet of the pulled-down branch is off once the latch has switched, so no static path remains. The nfet keepers (MN5 and MN6) keep both nodes driven when VDDL is at 0 V, both pull-downs are off and both series pfets are on, so X holds its level through a power-down of the low domain.

This is the second generation of the cell. The first one had a plain cross-coupled latch, so each pull-down (three fingers of 0.70 um) had to overcome a fully-on latch pfet, and that fight took most of its 116.7 fJ per rise and fall.

| Device | Gate | Width (um) | Between |
|---|---|---|---|
| MN1, MP1 | A | 0.70, 1.40 | AN and VSS, VDDL |
| MN2, MP2 | AN | 0.42, 0.70 | AD and VSS, VDDL |
| MN3, MS5 | AD | 0.65, 0.55 | QN and VSS, P1 and VDD |
| MN5, MP5 | Q | 0.42, 0.55 | QN and VSS, QN and P1 |
| MN4, MS6 | AN | 0.65, 0.42 | Q and VSS, P2 and VDD |
| MN6, MP6 | QN | 0.42, 0.42 | Q and VSS, Q and P2 |
| MN7, MP7 | QN | 0.42, 0.42 | X and VSS, X and VDD |

The boundary carry of every dual column crosses this cell, and the slice that drives A gives a slow edge on VDDL, so the cell is sized for its delay at ss within a tenth of the energy of the least widths. A fF on VDDL costs 0.44 of what it costs on VDD, so the input inverters are the widest devices: AN rises through MP1 to start the falling path, and AD through MP2 to turn on MN3 in the rising one. The pull-downs are 0.65 um, and QN's series and cross-coupled pfets 0.55 um, since the falling path waits for Q to fall before that stack can pull QN up. The rest of the latch and the output inverter are at the least width. The pull-downs' width steps against their neighbours lengthen the strip by two width steps.

The pull-downs must win where the series pfet conducts most against them: at fs and -40 C with VDD at 1.95 V and VDDL at 1.08 V, where they are sized, and for margin at tt with VDDL at 0.90 V. `bash benches/review/run.sh ls_fight` sets MN3 (gate at VDDL) against MS5 (gate at VDDL) over MP5 (fully on), with both drains at VDD/2, where the latch trips. MN3 sinks 8.1 times the stack's current at fs, -40 C and 4.0 times at tt with VDDL at 0.90 V. At tt and ss the stack is nearly off (ratios of 449 and 182). These ratios and the delays below are for nominal devices. Under device mismatch the cell can fail to switch with VDDL at 0.90 V, so that margin is not a supported supply: VDDL must stay within 1.08 to 1.20 V.

| Pin | Layer | Place |
|---|---|---|
| A | met3 | track at y = 2.38 um, from the left edge, where a slice's S ends |
| X | met3 | track at y = 2.38 um, to the right edge, where the isolation cell's A begins |
| VDDL | met1 | top rail from x = 0 to 2.65 um, over the input buffer |
| VDD | met1 | top rail from x = 3.92 um to the right edge, over the latch |
| VSS | met1 | bottom rail |

Each supply has its own n well, 1.27 um apart (nwell.2a). The VDDL well is tapped in the tap column at the left end, the VDD well by an ntap over the latch. The devices sit on the inner edges of their bands, beside the gate contacts, which shortens the poly and the li1 of these narrow devices and leaves room for the ntap above the pfets. AN reaches the Q branch on the S track between A and X, so the met3 tracks at y = 1.02 and 1.70 um carry no metal in this cell and a column can route across it.

Delays from A at VDDL/2 to X at VDD/2 with a 50 ps ramp and 5 fF on X, from `bash benches/sizing/run.sh` and `--extracted` on the netlists of `make signoff` at 3d8ec59. fs_cold is fs at -40 C with VDD at 1.95 V and VDDL at 1.08 V, and tt_090 is tt with VDDL at 0.90 V.

| Corner (VDD / VDDL) | Rise / fall | Mismatch | Rise / fall, extracted | Mismatch, extracted | First release, extracted |
|---|---|---|---|---|---|
| tt (1.80 / 1.20 V) | 315 / 305 ps | 0.032 | 426 / 448 ps | 0.048 | 428 / 451 ps |
| ss (1.60 / 1.08 V) | 494 / 472 ps | 0.044 | 677 / 690 ps | 0.019 | 686 / 684 ps |
| fs_cold (1.95 / 1.08 V) | 543 / 445 ps | 0.180 | 768 / 673 ps | 0.124 | 924 / 819 ps |
| tt_090 (1.80 / 0.90 V) | 1058 / 790 ps | 0.253 | 1522 / 1252 ps | 0.177 | 2001 / 2052 ps |

One rise and one fall of X take 52.9 fJ from both supplies at tt in schematic and 71.9 fJ after extraction, the 5 fF load included, against 116.7 fJ for the first release and 135.8 fJ for the kit's cell in the same bench. The boundary bench splits it as below (`make signoff` at 3d8ec59). The VDDL part is the input inverters', since they are the only devices on VDDL, and the latch's part is VDD's less the load's.

| Part at tt | Energy |
|---|---|
| VDD | 55.3 fJ |
| of it the 5 fF load | 16.2 fJ |
| of it the latch and the output inverter | 39.1 fJ |
| VDDL, the input inverters | 16.6 fJ |

The cell is no slower than the first release at tt, as the plan asks, but it misses the plan's target of 60 fJ, which `signoff/pending` lists. The charge of the latch nodes and of their wiring is most of its energy, and each width that speeds the cell adds to it.

### Isolation cell

daslice_iso0 gives X = A and not ISO. It follows the level shifter on every low-domain output of a column, so both inputs arrive at the swing of VDD and the cell runs on VDD alone. An inverter makes AN from A, and a NOR2 of ISO and AN drives X. The cell is 4.14 x 3.40 um (14.1 um2) and holds 8 transistors.

The NOR is the only stage between ISO and X, so that path cannot borrow balance from the inverter. With one 0.42 um nfet on ISO, the series pfets must be wider than one finger of the p band allows, so AN drives two fingers (MN3 and MN4, MP3 and MP4) and the inverter is sized to rebalance the A path.

| Pin | Layer | Place |
|---|---|---|
| A | met3 | track at y = 2.38 um, from the left edge, where the level shifter's X ends |
| X | met3 | track at y = 2.38 um, to the right edge |
| ISO | met2 | isolation track at x = 2.17 um, full height, so stacked isolation cells join by abutment |
| VSS, VDD | met1 | rails at the bottom and the top of the row |

The met3 tracks at y = 1.02 and 1.70 um carry no metal in this cell, because the column routes across it on them.

The table gives the rise/fall mismatch of each path on its own, A to X with ISO low and ISO to X with A high, with a 50 ps ramp and 5 fF on X, from the same sizing runs as the slices. Delays are rise / fall. The specification bounds the worse path at 0.15.

| Path | tt | ss | tt, extracted | ss, extracted |
|---|---|---|---|---|
| A to X | 0.017 (96 / 95 ps) | 0.007 (139 / 140 ps) | 0.023 (117 / 120 ps) | 0.035 (171 / 177 ps) |
| ISO to X | 0.088 (79 / 72 ps) | 0.118 (105 / 119 ps) | 0.103 (86 / 77 ps) | 0.104 (113 / 126 ps) |

The ISO path rises through two pfets and falls through one nfet, and the two corners move those about 25% apart: its rise is the slower one at tt and its fall at ss. No choice of widths brings both corners much under 0.10 in schematic, so we balanced the AN fingers on the extracted netlist. From VDD, one rise and one fall of X take 49 fJ from A and 36 fJ from ISO at tt after extraction, the 5 fF load included.

## Liberty

`make lib` characterises every cell at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), and the five approximate slices again on VDDL (1.20 V at tt, 1.08 V at ss) with A and B at the swing of VDD. It simulates the netlists of `signoff extract` with ngspice, on a grid of four input slews and four loads, and writes `lib/daslice__CORNER.lib` and `lib/daslice_low__CORNER.lib`. The cells carry pg_pin groups for VDD, VDDL and VSS, the level shifter and isolation attributes, delay and transition tables, internal power, pin capacitance and leakage for every input state. Signoff's arcs check simulates each table again at one grid point and at every bend and must agree within 5% or 2 ps. `doc/characterization.rst` describes the method and the results.

| Library | Cells | Grid |
|---|---|---|
| `daslice__tt_025C_1v80`, `daslice__ss_100C_1v60` | all eight | slew 0.01, 0.05, 0.2, 0.8 ns; load 1, 5, 12, 30 fF |
| `daslice_low__tt_025C_1v20`, `daslice_low__ss_100C_1v08` | the five approximate slices | the same |

The figures and the Liberty cover 25 to 100 C, with VDDL from 1.08 to 1.20 V. The slices on VDDL are slower at -40 C than at 100 C, so ss at 100 C is not the slowest case of the low domain, and a design that runs below 25 C needs its own characterisation.

### Datasheets

`make datasheets` writes a one-page datasheet of each of the eight cells to `build/datasheets/CELL.rst`, and `make views` copies the pages to `doc/datasheets/`. A page is made from the committed views alone: the Liberty of every corner that holds the cell, its LEF, CDL and Verilog model, and the table of signoff's figures in `doc/datasheets/signoff_figures.csv`. It gives the function and a truth table evaluated from it, a text symbol with each pin on the edge where the LEF places it, our transistor count from the CDL beside the paper's, size and area, the pins, and the delay, transition and internal energy of every arc at 50 ps and 5 fF in each corner. It also gives the leakage range over input states, the rise/fall mismatch of each arc and output, and for daslice_cma, daslice_lsbuf_lh and daslice_iso0 the kit cells that the boundary bench runs beside them. A page may hold at most 80 lines of at most 110 characters, which fits one printed page. The layout picture `build/datasheets/CELL.png` is rendered with the pages and is not committed.

The Liberty arcs carry no `when`, so the rise and fall of a non-unate arc may come from different side states, and the mismatch of such an arc can exceed that of any single input change (CIN to S of daslice_afa6 reads 0.660 at tt). The mismatch of an output, between its slowest rise and slowest fall over all its arcs, is the figure that the slices bench measures, and the pages print the two side by side.

The functions come from the Verilog model through the characteriser's own reader (`daslice/characterize/cells.py`), and each Liberty function must be the text that the characteriser writes from it. Every arc that the function needs must be in the Liberty with its internal power. The generator stops with the file and line on a missing view, a missing arc, a table that is short or holds something other than numbers, and a figure that the table of signoff's figures lacks or holds garbled.

Signoff empties its report.json at every run, so a clean clone has none when the pages are built. `python -m daslice.datasheet figures` copies the figures that the pages need from `build/signoff/daslice/report.json` and `build/signoff/daslice_low/report.json` into the table, each with the corner that the spec check printed for it. It checks that every committed file the runs read equals its copy at the commit given with `--run` (HEAD by default), and names that commit in the table's first line. The committed table holds the runs of `make test` at a26dd5b. Note that report.json gives a stretch row at tt and a bounded row at its worst corner, so signoff's slice mismatch is printed at tt only. After a change that moves signoff's figures, the table must be written again from fresh runs of both configurations before `make views`. `make test` runs `make datasheet_check` after both signoff runs (`python -m daslice.datasheet current`), which fails when a figure of the new runs differs from the table by more than 1%, or by more than a floor in its unit (0.5 ps, 0.5 fJ, 0.05 nA, 1 mV, 0.002 for a ratio) that keeps solver noise on near-zero figures from failing it. Signoff's rebuilt check holds the committed pages to the built ones, and `tests/test_24_datasheets.py` holds them to the page limit.

## Columns

A column is an 8-bit ripple-carry adder drawn as a stack of rows at the slice pitch, bit 0 at the bottom. `python -m daslice.column` draws it from the slice kind (afa4, afa5, afa6, ama1, loa) and NAB, the number of approximate low bits, and writes its GDS, LEF, CDL and structural Verilog. In a dual-supply column (daslice_rca8_KIND_nabN) each low row holds the slice on VDDL followed by daslice_lsbuf_lh and daslice_iso0 on its sum, and a boundary row shifts and isolates the carry into bit NAB. A single-supply column (suffix `_nominal`) keeps the same low slices on VDD with no level shifter, isolation cell, ISO or VDDL, and daslice_rca8_exact has eight daslice_cma rows. Free width in a row holds decoupling nfets on that row's supply. Met4 straps of VSS, VDD and VDDL run the full height, and each rail reaches its own strap through one via stack per row. `doc/columns.rst` gives the rows, ports, straps and settling figures.

| Column | Rows | Size (um) | Area (um2) |
|---|---|---|---|
| daslice_rca8_exact, and every `_nominal` column | 8 | 10.12 x 27.20 | 275.3 |
| daslice_rca8_afa4_nab1 to _nab4 | 9 | 20.24 x 30.60 | 619.3 |
| daslice_rca8_afa5_nab1 to _nab4 | 9 | 17.02 x 30.60 | 520.8 |
| daslice_rca8_afa6_nab1 to _nab4, daslice_rca8_ama1_nab4 | 9 | 21.16 x 30.60 | 647.5 |
| daslice_rca8_loa_nab4 | 9 | 18.40 x 30.60 | 563.0 |

Areas are signoff's `CELL.area_um2` figures from `make signoff` and `make study` at 3d8ec59. The level shifter is 8.74 um wide, 0.46 um wider than the first generation, and so is every dual-supply column. Eight sky130_fd_sc_hd__fa_1 cover 160 um2 of core area without their taps, so the exact column is 1.72 times that. Its slices are 3.40 um tall against the kit's 2.72 um rows and carry their own taps. A dual-supply column is as wide as its low row (slice, level shifter and isolation cell), whatever its NAB, and its high rows fill the rest of that width with decoupling capacitance.

The CI configuration `signoff/daslice.toml` holds daslice_rca8_exact, daslice_rca8_afa5_nab4 and daslice_rca8_afa6_nab4. `signoff/daslice_study.toml` holds the other seventeen and runs with `make study`. Both sign off the columns' DRC, LVS, extraction, LEF, originality and logic at tt and ss, and run the column bench on each. The study configuration also holds daslice_rca8_exact, for its comparison with the synthesised reference, and signs it off a second time there.

### Column bench

`benches/columns/bench.py` runs one extracted column in one ngspice session per corner, as a command bench of signoff named after the column (exact, afa5_nab4, afa4_nab2_nominal and so on). Its vectors come from `golden.bench_vectors`: vectors that put every slice through each (A, B, carry-in) row with the carry-in the adder itself produces, the longest carry chain rising and falling, the longest paths with CIN held at 1 and at 0 (one operand bit and both operands changing, in both directions), the top paths, where A[7] or B[7] toggles with the start of the longest carry run that stops below bit 7, in both directions and from both levels of the top bit, the changes of largest predicted sum skew and settle that `daslice.timeline` picks with the Liberty's delays (design review R20), for a dual column ISO high through eight vectors and a VDDL-off phase (all zeros and all ones held, VDDL off for 100 us) followed by the recovery, and 64 random additions from a fixed seed. Every output bit is strobed against the golden model, the isolated one while ISO is high. The bench prints the figures of the locked rows (output_errors, sum_skew_ps, static_na, vddl_off_added_na, vddl_off_peak_na) and three stretch rows of our own, the worst settling delay, the energy per addition from all supplies and the sum skew of the longest-chain change. `doc/column_bench.rst` describes the session and holds the results of every column at both corners, which `python benches/columns/results.py` writes from the spec values of the last signoff runs into `benches/columns/results.csv` and `doc/column_bench_results.rst`.

In `make signoff` at 3d8ec59 all thirteen locked column rows are met at both corners:

| Column | Skew at ss (ps) | Static (nA) | VDDL off adds (nA) | VDDL-off peak (nA) | Energy per add at tt (fJ) |
|---|---|---|---|---|---|
| daslice_rca8_exact | 1906 (3000) | 35.8 | - | - | 339.8 |
| daslice_rca8_afa5_nab4 | 2485 (3000) | 33.7 | 0.81 | 0.81 | 333.7 |
| daslice_rca8_afa6_nab4 | 5262 (6000) | 35.2 | 11.66 | 0.53 | 403.0 |

The worst settling delays at ss are 2392 ps for the exact column and 3264 and 6018 ps for the two dual ones. In `make study` at 3d8ec59 the skews of daslice_rca8_afa4_nab1, _afa5_nab1 and _afa5_nab2 at ss are 3088, 3332 and 3052 ps, over the locked 3000 ps. The first comes from a top path, A at 0x3F with B from 0x80 to 0x01, whose carry from the AFA4 slice in bit 0 crosses the level shifter and five CMA stages to S[6] while S[7] follows B[7] at once, and the other two from changes that the search picked. `signoff/pending` lists all three. The nearest met skew row of the study is daslice_rca8_afa4_nab2's, 2835 ps against 3000.

No column has an output error. The currents are the worst over both corners (at ss), against 500, 20 and 500 nA. The exact column's skew at ss comes from A[0] rising with B at 255 and CIN at 0, and the skew of its longest chain is 1809 ps. With the first-generation level shifter every dual column used more energy per addition than the exact one, and we concluded that VDDL does not pay off. The second generation takes about 72 fJ per rise and fall against about 117 fJ. At tt and NAB 4 in `make signoff` and `make study` at 3d8ec59, daslice_rca8_afa5_nab4 (333.7 fJ) and daslice_rca8_loa_nab4 (319.4 fJ) take less than the exact column's 339.8 fJ, while the AFA4, AMA1 and AFA6 columns take 360.7, 367.7 and 403.0 fJ. Every dual column takes 1.30 to 1.48 times its nominal twin, which keeps the same approximate slices on VDD, so the saving comes from the approximate slices and VDDL still does not pay off. `doc/column_bench.rst` gives the nominal columns beside them, and `doc/column_handcalc.rst` checks the exact column's skew against its Liberty stage delays and two columns' energy against a Liberty sum over the golden model's transitions.

Without Liberty, signoff's logic check waits `step_ns` after every vector. Each column sets it to at least 1.5 times the worst settling delay that its column bench measures at ss (`benches/columns/results.csv`), and to 1.5 times the longest-chain delays of `python benches/columns/settle.py` on the schematic and on the extracted netlist. The slowest column, daslice_rca8_afa6_nab4, settles in 6.02 ns at ss in its bench at 3d8ec59, and its step is 9.5 ns. Every settling figure is at 25 C or 100 C. The low rows settle more slowly at -40 C than at 100 C, so a design that runs colder must not strobe a column by these figures. `tests/test_19_column_results.py` and `tests/test_14_column_settle.py` hold every column's `step_ns` to the three tables.

`python -m daslice.rtlcheck --columns` runs the Verilog of 41 column configurations (the exact column, and every kind at NAB 1 to 4 both dual and nominal) in one Icarus testbench with the cell models of `cells/`. It applies all 65,536 operand pairs with CIN = 0 and ISO low, and again with ISO high for the dual columns, and compares every {COUT, S} with `golden.ripple`. The same testbench then drives each configuration through its own column bench vectors (`golden.bench_vectors`, 133 to 168 a column, in the order of `timed()`) with CIN and ISO as the bench sets them, and compares every output bit with `expected()`. The held vectors are applied with ISO high and judged by the isolated model, because the RTL has no VDDL to switch off. The exhaustive passes hold CIN at 0, and only the bench vectors set it to 1. An AFA6 model with A and B exchanged in its carry is therefore caught at NAB 1 by the bench vectors alone. An X or Z counts as a difference, and a missing tool or model, a simulator error or an output file that is short or garbled stops the check. The command takes about 100 s, of which about 80 s go to the search for the bench vectors of the 41 configurations (`daslice.timeline`), worked out one after the other, and `tests/test_13_column_rtl.py` takes about 115 s.

### Synthesised references

`flow/reference/` synthesises the exact column and each single-supply NAB4 column into sky130_fd_sc_hd and routes it with OpenROAD-flow-scripts on sky130hd (ref_rca8_exact, ref_rca8_afa4_nab4 and so on). `make reference` runs the six flows side by side, then signoff on each routed reference and Magic's extraction of its GDS with capacitance only. `benches/reference/bench.py` runs each reference in one ngspice session with our extracted column, on the column bench's vectors, and prints both adders' errors, settling delay, sum skew, energy per addition and area, and the ratios ours over the reference's. The six comparison benches run in `signoff/daslice_study.toml`. `doc/reference.rst` describes the flow settings and the bench and gives the results.

In `make study` at 3d8ec59, on the column bench's vectors with the top paths, every reference and every column gave 0 output errors at tt and ss. The compared columns hold no level shifter. At tt:

| Kind | Reference cells | Reference core (um2) | Settle, ours / reference (ps) | Energy per add, ours / reference (fJ) |
|---|---|---|---|---|
| exact | 43 | 1156.1 | 1551 / 1258 | 340.1 / 498.2 |
| afa4_nab4 | 28 | 775.7 | 1119 / 989 | 258.8 / 290.2 |
| afa5_nab4 | 21 | 630.6 | 1158 / 993 | 226.0 / 223.6 |
| afa6_nab4 | 44 | 1268.7 | 1819 / 999 | 306.8 / 495.7 |
| ama1_nab4 | 35 | 977.2 | 1578 / 1044 | 284.3 / 381.3 |
| loa_nab4 | 22 | 653.1 | 1106 / 983 | 223.1 / 234.0 |

Our columns (275.3 um2 each) beat their references on energy for every kind but AFA5, which is level, and on the routed core area, and lose on delay by 1.07 (LOA at ss) to 1.82 (AFA6 at tt) times. The dual-supply NAB4 columns settle in 1.95 to 3.82 times their references' delay. The dual AFA6 and AMA1 columns take less energy than their references (0.81 to 0.82 and 0.96), and the AFA4, LOA and AFA5 columns take 1.24 to 1.51 times as much. Every ratio that favours the reference is a `miss:` row in `signoff/pending`.

`signoff run signoff/reference.toml -D variant=NAME` judges a reference with `--only placement,macros,grid,antenna,routing,drc,lvs,size,structure,equiv,rtl`. The function group is left out because the reference has no Verilator testbench and its function is judged bit by bit in the comparison bench. The timing group is left out because it is written for a clocked top level, with port buffers, derates, clock uncertainty and port budgets, and a reference is a combinational fragment with its target taken from tt. Power and IR drop need the function group's workload, crossings need a register, and frozen needs an earlier layout. Delay and energy are measured in the comparison bench instead, and cross-checked with OpenSTA on the flow's own parasitics.

## Golden model

`daslice/golden.py` holds the CS columns of Table 1 for all fourteen adders of the paper as data, checks them against equations 1 to 3 and Table 2, and computes ER, MRED, NMED, worst-case error and mean squared error by exhaustive enumeration, for the 1-bit adders and for the 8-bit ripple-carry adders with NAB 1 to 4. It also knows the isolated mode of a dual-supply column (ISO high: the low sums are 0 and the carry into bit NAB is 0). `doc/error_metrics.rst` is its report, with every Table 1 figure and the paper's 8-bit figures beside ours. It makes the column bench's vectors (`golden.bench_vectors`). `daslice/rtlcheck.py` runs each slice's Verilog model in Icarus over every row of its truth table against the model, and each column's over all operand pairs and its bench vectors (see Columns).

## Sharpening study

`daslice/sharpen.py` models the sharpening filter of the approximate arithmetic paper (equations 12 and 13) bit by bit from the golden model's full adders: an 8x6 ripple-carry array multiplier and a 17-bit accumulation whose low 14 bits are the paper's 14-bit adder. It runs five synthetic 256 x 256 images (gradient, edges, disks, stripes near the Nyquist rate and noise, made from fixed seeds) through every Table 1 adder at Config1 (multiplier P1 to P6 and 7 adder bits approximate), at Config2 (P1 to P5 and 6 bits), and with the adder alone at NAB 1 to 7. It gives PSNR (equation 15) and MSSIM (scikit-image's SSIM) against the exact datapath. `doc/sharpening.rst` describes the datapath, our reading of which full adders produce P1 to P6, and the ranking beside the paper's Table 9, and `doc/sharpening_results.rst` holds the tables, which `make test` checks.

| Adder | PSNR, Config1 (dB) | PSNR, Config2 (dB) | Table 9, Config1 / Config2 (dB) |
|---|---|---|---|
| AFA4 | 40.88 | 48.04 | 27.72 / 31.17 |
| AFA5 | 39.98 | 44.72 | 29.83 / 31.46 |
| AFA6 | 47.80 | 53.38 | 33.21 / 36.81 |
| AMA1 | 40.71 | 46.28 | 31.84 / 36.34 |
| LOA | 45.75 | 50.21 | 31.83 / 33.11 |

AFA6 ranks first at both configurations, as in the paper, and AMA3 last. Our figures lie above the paper's, from synthetic images and our own reading of the array, and AMA1 ranks fifth where the paper has it second, which follows from the order of the adders' operands (see `doc/sharpening.rst`). The figures are those of `python -m daslice.sharpen --write` at 016ad3e, which `make test` checks at every CI run.

## Build and test

```
make          # GDS in build/gds, LEF in build/lef, Liberty in build/lib, Verilog models in
              # build/verilog, column schematics in build/columns, the boundary cells beside
              # the kit's in build/pictures, and the datasheets in build/datasheets
make datasheets  # a one-page datasheet and a layout picture of every cell in build/datasheets
make test     # pytest (with the Icarus runs), the golden report, the sharpening study, signoff run of
              # signoff/daslice.toml and signoff/daslice_low.toml, the cross-checks of the boundary bench
              # and lib_check
make sharpening  # the sharpening study alone, against doc/sharpening_results.rst
make study    # make reference, then signoff run of signoff/daslice_study.toml: the study columns, their
              # benches, the comparison with the references and one fault
make reference  # the six synthesised reference adders: flow, signoff's checks and Magic's netlist
make views    # copy the rebuilt LEF, Liberty, Verilog models, column schematics and datasheets over
              # lef/, lib/, cells/ and doc/datasheets/
```

`.ci/run` installs what CI needs and runs `make test`, then prints the open items. Every step prints its wall time and core-seconds. On a clean clone at a09b32b under `taskset -c 0,1`, with the column bench vectors of design review R20, the whole of `.ci/run` took 26.7 minutes and 2,992 core-seconds (470 for `make` and 2,520 for `make test`), against a budget of 6,000. Of that, `signoff run signoff/daslice.toml` took 2,172 against its line of 4,000, `signoff run signoff/daslice_low.toml` 54 against 400, characterisation 444 against 900, and pytest, the golden report and the sharpening study 224 against 400. At f4f04ef, before R20, the same run had taken 18.8 minutes and 2,097 core-seconds, with 1,446 for the signoff run and 95 for pytest, the golden report and the sharpening study. The R20 vectors lengthen every column bench and every logic step, and pytest works out the search for the 41 configurations of `tests/test_13_column_rtl.py`. The same signoff run had taken 4,057 core-seconds on two cores at d607f16 and 4,404 on eight at 1665f2a, and took 1,438 on eight cores at a26dd5b, a tree that differs from 1665f2a only in the locked limits of release 2, so the machine and not the tree made that difference. `bash benches/sizing/run.sh` reruns the sizing decks, and `bash benches/review/run.sh DECK` the review decks (`ls_fight` for the level shifter's sizing corner).

The signoff configuration runs one bench of our own, `boundary` (`benches/boundary/boundary.sp`). It holds the level shifter, the isolation cell and daslice_cma beside the kit's lpflow_lsbuf_lh_isowell_tap_1, lpflow_inputiso0p_1, lpflow_isobufsrc_1 and fa_1 in one deck, and gives the locked rows ls_mismatch, iso_mismatch, ls_static, ls_swing and ls_off_peak together with stretch rows for delay, slew and energy. `make boundary_check` compares each kind of figure it gives with a second deck or a hand calculation. `doc/boundary.rst` has the results beside the kit's.

`make lib_check` runs a hand-made deck (`benches/characterize/check_point.sp`) on the extracted daslice_afa6 at tt, with a 50 ps ramp on A into 5 fF, and compares the delay and slew of COUT and S in the slowest side state with the typical Liberty in `lib/` at that grid point. Each must be within 3%.

Signoff plants seven faults in a copy of the project in CI, and one more in `make study`.

| Fault | Patch | Caught by |
|---|---|---|
| afa6_swap_ab | swaps A and B in the AFA6 generator and CDL together | logic on daslice_afa6 |
| afa6_swap_ab_column | the same patch, with the column CDL remade from the patched slice | afa6_nab4_errors (column bench) |
| afa6_swap_ab_layout | swaps A and B in the AFA6 generator only | lvs on daslice_afa6 |
| ls_cross_cut | takes the licons off the drain of the level shifter's latch pfet MP5, in the generator only | lvs on daslice_lsbuf_lh |
| ls_cross_cut_schematic | the same, with MP5's drain on a net of its own in the CDL, so QN loses its pull-up | logic on daslice_lsbuf_lh |
| iso_enable_inverted | puts an inverter on ISO in front of the NOR of daslice_iso0, in the generator and CDL together | logic on daslice_iso0 |
| iso_enable_inverted_column | the same patch, with the column CDL remade | afa6_nab4_errors (column bench) |
| afa6_cin_pfet_missing (study) | leaves the CIN pfet out of the AFA6 carry pull-up, in the generator and CDL together | afa6_nab3_static (column bench) |

All eight were caught: the first seven in `signoff run signoff/daslice.toml --only faults` at 6843821 and in the CI runs at 902c092 and 4af52ee, and the last in `signoff run signoff/daslice_study.toml --only faults` at 68b7230 and again in `make study` at aac58a8 and at ae78895. All eight were caught again in `make signoff` and `make study` at f450b7f, and on the resized level shifter in `signoff run signoff/daslice.toml` at e81715d and `make study` at 3d8ec59.

`make study` at ae78895, on the vectors of design review R20, ended SIGNOFF OPEN: every check passed but the spec group, whose afa5_nab1_skew and afa5_nab2_skew `signoff/pending` lists, and its spec figures equal those of the spec run at b4f7447 to every digit. It took 417 core-seconds for `make reference`, 8,701 for `signoff run signoff/daslice_study.toml` (1,168 s wall on eight cores, of which logic on the eighteen columns took 1,098 s) and 18 for `make reference-sta`. `make study` at 3d8ec59, with the top paths in every column bench, took 367 core-seconds for `make reference` (at a1374dc; the references do not change with our cells), 7,859 for `signoff run signoff/daslice_study.toml` (1,401 s wall on eight cores, shared with `make signoff`) and 19 for `make reference-sta`. Its spec group failed on afa4_nab1_skew, afa5_nab1_skew and afa5_nab2_skew, and every other check passed; `signoff/pending` lists all three rows, the first since that run, so it was not run again to read SIGNOFF OPEN. On the vectors before R20, `make study` at aac58a8 ended SIGNOFF PASS and took 739 core-seconds for `make reference` (128 s wall on eight cores) and 22,606 for `signoff run signoff/daslice_study.toml` (3,388 s wall), of which logic on the eighteen columns took 3,189 s wall.

## Required tools

- `signoff`, the project's sign-off command. It judges DRC (KLayout and Magic), LVS, extraction, LEF, originality, logic, Liberty, arcs, committed views and planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- The sky130A PDK in `$PDK_ROOT`, KLayout with its Python module and NumPy in `$PYTHON_EXE` (the characteriser reads ngspice output with NumPy), Magic, Netgen, ngspice and Icarus Verilog.
- For `make reference` and `make study`: OpenROAD-flow-scripts in `$FLOW_HOME` with its sky130hd platform, Yosys, OpenROAD and OpenSTA.
- pytest and scikit-image 0.26.0 (the sharpening study's SSIM), which `make` installs from PyPI into `build/venv`.

Every package named in the plan is served here, so none had to stand in for another.

## Open items

`signoff/pending` lists every item of the plan that is not built yet and every known miss. `doc/design_review.rst` records the review of the plan and which test or row covers each finding.
