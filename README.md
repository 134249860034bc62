# Daslice

Daslice is a SKY130 library of bit-slice cells for approximate ripple-carry adders. Each slice holds one bit of an adder at a fixed slice pitch of 3.40 um, so slices stack into a column with no routing between them. The low bits of a column can be approximate full adders on their own reduced supply, behind a level shifter and an isolation cell. Every layout is generated in Python on klayout.db from the rule table in `rules/slice.toml`, with device generators of our own in `daslice/devices.py`.

## Cells

| Cell | COUT | S | Transistors | Size (um) | Area (um2) |
|---|---|---|---|---|---|
| daslice_cma | majority(A, B, CIN) | A xor B xor CIN | 28 | 10.12 x 3.40 | 34.4 |
| daslice_afa5 | A B | not (A B) | 6 | 3.68 x 3.40 | 12.5 |

Areas are signoff's `CELL.area_um2` figures from `signoff run signoff/daslice.toml`. For comparison, sky130_fd_sc_hd__fa_1 is 20.0 um2, but its row is 2.72 um high and it relies on separate tap cells, while each slice carries its own taps.

Each cell has its views side by side in `cells/CELL/`: a hand-written CDL schematic and a Verilog model whose function comes from the equations of the approximate arithmetic paper. LEF files are in `lef/`.

| Pin | Layer | Place |
|---|---|---|
| A, B | met3 | tracks at y = 1.02 and 1.70 um, from the left edge |
| S | met3 | track at y = 2.38 um, to the right edge |
| CIN | met2 | carry track at x = 1.15 um, bottom edge |
| COUT | met2 | carry track at x = 1.15 um, top edge |
| VSS, VDD | met1 | rails at the bottom and the top of the row |

## Build and test

```
make          # GDS in build/gds and LEF in build/lef
make test     # pytest, then signoff run signoff/daslice.toml
make views    # copy the rebuilt LEF over the committed files in lef/
```

`.ci/run` installs what CI needs and runs `make test`, then prints the open items.

## Required tools

- `signoff`, the project's sign-off command. It judges DRC (KLayout and Magic), LVS, extraction, LEF, originality, logic, Liberty, arcs, committed views and planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- The sky130A PDK in `$PDK_ROOT`, KLayout with its Python module in `$PYTHON_EXE`, Magic, Netgen and ngspice.
- pytest, which `make` installs from PyPI into `build/venv`.

Every package named in the plan is served here, so none had to stand in for another.

## Open items

`signoff/pending` lists every item of the plan that is not built yet. `doc/design_review.rst` records the review of the plan and which test or row covers each finding.
