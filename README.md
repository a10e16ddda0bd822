# snugring

snugring is a quasi-delay-insensitive (QDI) standard-cell library for the IHP SG13G2 process. Its dual-rail stages follow the autonomous signal-validity half-buffer described in "Low power sub-threshold asynchronous quasi-delay-insensitive 32-bit arithmetic and logic unit based on autonomous signal-validity half-buffer" (Ho, Chong, Gwee and Chang, IET Circuits, Devices & Systems, 2015). Every cell is drawn on one 5.46 um row with its own ptap1 and ntap1 guard rings, and abuts every other cell of the row.

The library is built from source. Each cell's schematic is written in SPICE, Magic draws its devices, KLayout places and wires them, and the LEF is written from the layout. ngspice characterises the extracted netlist for the Liberty, from which the Verilog views take their delays.

## Cells

| cell | function | sites |
|---|---|---|
| INV_X1 | Y = !A | 4 |
| TIE | HI = 1, LO = 0 | 6 |
| TAP | well and substrate ties | 1 |
| C2_X1 | two-input C-element with static keeper | 10 |
| ASVHB_OR2 | dual-rail OR stage with validity, acknowledge, reset and storage capacitors | 53 |

ASVHB_MUX2, the other dual-rail stages and the other C-elements are not built yet. Every cell and study of the first two releases that is still missing has a row on signoff/pending.

## Requirements

| tool | version in use |
|---|---|
| signoff | 1.6 |
| Magic | 8.3 |
| KLayout, with its Python module (klayout.db) | 0.30 |
| ngspice | 45 |
| netgen | 1.5 |
| OpenROAD | 26Q2 |
| Icarus Verilog | 13.0 |
| Yosys | 0.69 |
| Python | 3.11, with pytest for the tests |

The IHP SG13G2 kit must be installed under `$PDK_ROOT`, so that `$PDK_ROOT/ihp-sg13g2` exists. Every tool and package that the library plan names is used as named, and none is replaced by a substitute.

## Building and testing

```
make
make test
```

`make` builds the library and writes its committed views. `make block` places and routes the test block with OpenROAD. `make test` runs the unit tests, builds and characterises the library, routes the block, and ends with `signoff run signoff/snugring.toml`, after which it prints signoff/pending. `.ci/run` installs the Python packages that may be missing and then calls `make test`.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed on signoff/pending, which is not a sign-off. Any other verdict is a failure.

## Tree

| folder | contents |
|---|---|
| cells/ | one folder per cell with its schematic, layout recipe, Verilog model and metadata |
| snugring/ | the Python package (row template, device generation, LEF, Liberty and Verilog writers) |
| lef/ | LEF of the site and of every cell |
| lib/ | Liberty at tt 1.20 V 25 C and ss 1.08 V 125 C |
| verilog/ | Verilog views with delays from the Liberty |
| signoff/ | the signoff configuration, its limits and the pending list |
| doc/ | reference documentation |
| tests/ | unit tests of the project's own code, fixtures and planted faults |
| benches/ | ngspice benches of the state-holding cells |
| blocks/ | structural netlists and floorplans of the routed test blocks |
| studies/ | study scripts (kit comparison, inverter edges and energy, sketches of the second review, sizing of ASVHB_OR2, its storage spacing and reset current) whose figures the documents quote |

Generated layouts, extractions and logs go to build/, which is not committed.
