# Tapline

Tapline is a cell library and a programmable delay macro for the IHP SG13G2 process. The macro is a trimmable delay line for a radar front end: it sits next to the LO or the ADC on its own quiet supply and takes its tap code from the digital domain through a protected receiver. It is tiled from the library's own leaf cells, which are row cells on the kit's `CoreSite` (0.48 µm by 3.78 µm) and abut the kit's standard cells.

## Cells

| Cell | Function | Size | Made by |
| --- | --- | --- | --- |
| `tapline_dly_1` | unit delay stage, `Y = A` (chain) and `T = A` (tap) | 9 sites | lclayout from `cells/tapline_dly_1/tapline_dly_1.cdl` and its committed placement file |
| `tapline_tap_1` | tap and end cell, ties `VDD` to the NWell and `VSS` to the substrate | 7 sites | klayout.db with the kit's `ntap1` and `ptap1` PCells |

Every leaf routes on GatPoly and Metal1 only, with its pins on Metal1, so Metal2 and above stay free for the slices. The leaves carry no ties of their own, so you must place a `tapline_tap_1` within 20 µm of every transistor (LU.a, LU.b), as the routed block and the slices do.

Each cell has a one-page datasheet in `doc/datasheets/` with its delays, energy and leakage at tt and ss beside the nearest kit cell, and a Verilog model with `specify` delays in `verilog/`.

`tapline_dly_1` is three inverters. The first, in two fingers, drives one inverter for the chain output `Y` and one for the tap output `T`, so the tap wire never loads the chain.

`tapline_tap_1` is seven sites wide because the `ntap1` PCell draws nBuLay 0.24 µm around its diffusion. Seven sites keep that nBuLay at least 0.75 µm (half of NBL.b) inside each side edge, so taps abut each other, and any cell, with any gap between them.

## Getting started

Two commands do everything on a fresh machine, from the project's root:

| Command | Does |
| --- | --- |
| `make` | checks the tools, creates the Python environment, generates and draws every leaf into `build/gds/`, writes their LEF into `build/lef/`, extracts them and characterises them into `build/lib/`, `build/verilog/` and `build/doc/datasheets/` |
| `make test` | runs `make`, the unit tests, and `signoff run signoff/tapline.toml`, and prints the wall time of each stage |

`make views` copies the rebuilt LEF, Liberty, Verilog and datasheets over the committed files. CI rebuilds them and compares.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which holds every unmet figure and every part of the plan that is not built yet.

## Tools

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: kit DRC and LVS, extraction, LEF, abutment, logic and timing against ngspice |
| IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) | rule values, PCells, models, DRC and LVS decks |
| KLayout | the drawn leaves (`klayout -zz` with the kit's PCell library) |
| lclayout 0.0.18 on Python 3.11, with KLayout 0.29.12 | the generated leaves; it stops in its notch filling under KLayout 0.30, so its own environment pins 0.29.12 |
| Magic | LEF abstracts (`scripts/write_lef.tcl`) |
| ngspice | characterisation, the second estimates in the unit tests, `signoff` and the studies |
| `setarch`, `patch`, `rsync`, GNU make | the build; `.ci/run` installs them where they are missing |

`make setup` (part of `make`) creates `build/env/lclayout` from `requirements/lclayout.txt`.

## How the generated leaves are made

`tech/sg13g2_lclayout.py` is the lclayout technology. It reads every rule value from the kit's DRC rule file at build time and derives lclayout's figures from the named rules. The gate pitch is 0.83 µm, because an output strap must pass a gate's 0.30 µm contact pad (the smallest pad that meets M1.d) at M1.b. `scripts/lclayout_leaf.py` runs lclayout on a copy of the schematic whose model names lclayout can classify, and `tapline/finish.py` then maps the result onto the kit's layers, rounds the outline up to whole sites, draws the shared rails, NWell and pSD band, and cuts the side overhang of diffusion contact pads on vertical straps, because lclayout spaces contacts by their cuts only and would leave such a pad corner to corner with a gate pad under M1.b.

lclayout's router walks Python sets and dictionaries keyed by object addresses, so its result changes from run to run. The wrapper fixes the hash seed and runs lclayout without address randomisation (`setarch --addr-no-randomize`), so a rebuild gives the same layout as the one that the committed LEF was written from.

A cell that lclayout cannot place and route clean is drawn with klayout.db instead. None is so far.

## Characterisation

The Liberty files `lib/tapline_tt_1p20V_25C.lib` and `lib/tapline_ss_1p08V_125C.lib` are written by the project's own characteriser, `scripts/characterise.py`, on the netlists that `signoff extract` writes into `build/extracted/`. The corners are read from the locked limits file.

| Corner | Models | VDD | Temperature |
| --- | --- | --- | --- |
| tt | `mos_tt`, `res_typ`, `cap_typ` | 1.20 V | 25 °C |
| ss | `mos_ss`, `res_wcs`, `cap_wcs` | 1.08 V | 125 °C |

Each table has 5 input slews (0.02 to 1 ns) by 5 loads (1 to 60 fF). The loads cover a chain hop of the macro (about 4 fF) and a tap wire to a multiplexer, and the outputs carry a `max_capacitance` of 60 fF and the inputs a `max_transition` of 1 ns, so a flow never reads past the tables. The input is a straight ramp whose 20% to 80% time is the table slew. Delays are taken at 50% and slews from 20% to 80%, as in the kit's own Liberty files.

| Figure | How it is measured |
| --- | --- |
| delay, transition | one ngspice run for each arc and side state holds all 25 points, each point a rising and a falling input edge; the slowest side state is kept point by point |
| energy | charge from `VDD` over each edge, less the DC leakage of the state that the edge ends in and, for a rising output, less the load's C V² |
| capacitance | charge from the input source over each edge divided by VDD, at 60 ps and 4 fF |
| leakage | DC power of every source in each input state |

A cell with two outputs (`tapline_dly_1`) is measured with the other output unloaded, and each output's energy table holds the whole cell's energy for an input edge. `signoff`'s arcs check compares energy the same way.

Every ngspice run has its own folder under `build/characterise/` and one thread, and the runs of both corners share a pool of as many workers as there are cores. For the two leaves that is 6 runs, which took 36 s of wall time on 8 cores in a CI run on a clean clone.

`scripts/write_verilog.py` writes `verilog/CELL.v` from the tt Liberty, with `specify` delays taken at 60 ps and 4 fF. `scripts/write_datasheet.py` writes the one-page datasheets in `doc/datasheets/` from both Liberty files, each beside the nearest kit cell at the same corner.

A maintained characteriser was tried first. lctime is not served by the package registry here (it answered 403), so CharLib 1.0.0, the nearest one that is served, was tried on `tapline_dly_1` at tt. It crashed before writing a table, because the PySpice it installs with hands no `.meas` results back. With a local wrapper it wrote tables whose delays were 11 to 13% fast, because it takes the table slew as a 0 to 100% ramp, and its input capacitance (an AC sweep at 0 V) was 1.45 times lower than the charge over the swing. It also leaves the second output floating and writes no energy tables. The project therefore uses its own characteriser.

## Layout

| Folder | Holds |
| --- | --- |
| `cells/CELL/` | the schematic (`CELL.cdl`, never derived from the layout), the layout source and the pin description (`CELL.toml`) that the characteriser reads |
| `tech/`, `tapline/` | the lclayout technology, the rule reader, the shared row frame, the characteriser and the Liberty reader and writer |
| `lef/` | committed LEF abstracts, rebuilt in CI |
| `lib/`, `verilog/`, `doc/datasheets/` | committed Liberty, Verilog models and datasheets, generated and rebuilt in CI |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, and `tests/faults/` with the deliberate test bugs that signoff plants |
| `studies/review/` | ngspice decks of the second design review |
| `doc/` | the design review table |
