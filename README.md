# Tapline

Tapline is a cell library and a programmable delay macro for the IHP SG13G2 process. The macro is a trimmable delay line for a radar front end: it sits next to the LO or the ADC on its own quiet supply and takes its tap code from the digital domain through a protected receiver. It is tiled from the library's own leaf cells, which are row cells on the kit's `CoreSite` (0.48 µm by 3.78 µm) and abut the kit's standard cells.

## Cells

| Cell | Function | Size | Made by |
| --- | --- | --- | --- |
| `tapline_dly_1` | unit delay stage, `Y = A` (chain) and `T = A` (tap) | 9 sites | lclayout from `cells/tapline_dly_1/tapline_dly_1.cdl` and its committed placement file |
| `tapline_tap_1` | tap and end cell, ties `VDD` to the NWell and `VSS` to the substrate | 7 sites | klayout.db with the kit's `ntap1` and `ptap1` PCells |
| `tapline_mux4_1` | 4:1 multiplexer, `Y` is `D0` to `D3` selected by `S1 S0` | 41 sites | klayout.db, from the column list in `cells/tapline_mux4_1/tapline_mux4_1.py`, routed by the project's stick router |

Every leaf routes on GatPoly and Metal1 only, with its pins on Metal1, so Metal2 and above stay free for the slices. The leaves carry no ties of their own, so you must place a `tapline_tap_1` within 20 µm of every transistor (LU.a, LU.b), as the routed block and the slices do.

Each cell has a one-page datasheet in `doc/datasheets/` with its delays, energy and leakage at tt and ss beside the nearest kit cell, and a Verilog model with `specify` delays in `verilog/`.

`tapline_dly_1` is three inverters. The first, in two fingers, drives one inverter for the chain output `Y` and one for the tap output `T`, so the tap wire never loads the chain.

`tapline_mux4_1` is the NAND-based multiplexer of the CDM dissertation (Section 2.3, Figure 2.5): two select inverters, four NAND3 and one NAND4. Each data input drives the transistor next to the output of its NAND3, so every tap enters at the same stack position. The inputs do reach the NAND4 at different positions of its stack, with `D0` nearest to `Y`, so their delays differ: in the tt Liberty of commit a70e31e, at 60 ps and 4 fF, `D0` to `Y` takes 118 ps rising and 124 ps falling and `D2` to `Y` 131 ps and 144 ps. The `S1` inverter is drawn in two fingers, between the NAND3 of `D2` and of `D3`, so that its gates join theirs.

`tapline_tap_1` is seven sites wide because the `ntap1` PCell draws nBuLay 0.24 µm around its diffusion. Seven sites keep that nBuLay at least 0.75 µm (half of NBL.b) inside each side edge, so taps abut each other, and any cell, with any gap between them.

## Getting started

Two commands do everything on a fresh machine, from the project's root:

| Command | Does |
| --- | --- |
| `make` | checks the tools, creates the Python environment, generates and draws every leaf into `build/gds/`, writes their LEF into `build/lef/`, extracts them and characterises them into `build/lib/`, `build/verilog/` and `build/doc/datasheets/`, and places and routes the block in `build/block/` |
| `make test` | runs `make`, the unit tests, and `signoff run signoff/tapline.toml`, and prints the wall time of each stage |

`make views` copies the rebuilt LEF, Liberty, Verilog and datasheets over the committed files. CI rebuilds them and compares.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which holds every unmet figure and every part of the plan that is not built yet.

## Tools

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: kit DRC and LVS, extraction, LEF, abutment, logic and timing against ngspice |
| IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) | rule values, PCells, models, DRC and LVS decks |
| KLayout | the drawn leaves (`klayout -zz` with the kit's PCell library) |
| OpenROAD-flow-scripts in `FLOW_HOME` (default `/opt/orfs/flow`), with OpenROAD and Yosys | the routed block |
| lclayout 0.0.18 on Python 3.11, with KLayout 0.29.12 | the generated leaves; it stops in its notch filling under KLayout 0.30, so its own environment pins 0.29.12 |
| Magic | LEF abstracts (`scripts/write_lef.tcl`) |
| ngspice | characterisation, the second estimates in the unit tests, `signoff` and the studies |
| `setarch`, `patch`, `rsync`, GNU make | the build; `.ci/run` installs them where they are missing |

`make setup` (part of `make`) creates `build/env/lclayout` from `requirements/lclayout.txt`.

## How the generated leaves are made

`tech/sg13g2_lclayout.py` is the lclayout technology. It reads every rule value from the kit's DRC rule file at build time and derives lclayout's figures from the named rules. The gate pitch is 0.83 µm, because an output strap must pass a gate's 0.30 µm contact pad (the smallest pad that meets M1.d) at M1.b. `scripts/lclayout_leaf.py` runs lclayout on a copy of the schematic whose model names lclayout can classify, and `tapline/finish.py` then maps the result onto the kit's layers, rounds the outline up to whole sites, draws the shared rails, NWell and pSD band, and cuts the side overhang of diffusion contact pads on vertical straps, because lclayout spaces contacts by their cuts only and would leave such a pad corner to corner with a gate pad under M1.b.

lclayout's router walks Python sets and dictionaries keyed by object addresses, so its result changes from run to run. The wrapper fixes the hash seed and runs lclayout without address randomisation (`setarch --addr-no-randomize`), so a rebuild gives the same layout as the one that the committed LEF was written from.

## How the drawn leaves are made

`tapline_mux4_1` is drawn with klayout.db, because lclayout could not make it. A bounded attempt gave each of lclayout's placers four placement candidates and 200 routing iterations: none had found a placement after 25 minutes, when each run was stopped. Placement files written for three two-row arrangements loaded at once, but the router had not converged after 200 iterations (400 for two of them), and no GDS was written. Its conflicts were spread over every column, which points at too little Metal1 and poly across the row on lclayout's grid rather than one crowded spot.

The drawing script lists the cell as columns on a 0.40 µm pitch, each a gate, a diffusion column or a break, and `tapline/stick.py` draws and routes them:

| Item | Value |
| --- | --- |
| NMOS, PMOS | 0.96 µm and 0.99 µm wide, one finger each, 0.13 µm long |
| Metal1 levels | seven: a lane under the NMOS contacts, `VSS` contacts, NMOS drains, the channel between the wells, PMOS drains, a lane over the PMOS drains and `VDD` contacts |
| Gate contacts | in the channel only, one level |
| Poly | channel bridges between gates, vertical runs in breaks, and a lane under the `VDD` rail that only the select nets may use |
| Router | negotiated congestion over the grid, with a fixed net order, seed (`SEED`) and iteration count, so every build routes the same |

The drawer checks its grid against the kit's rule values before it draws, and the columns against the schematic's transistors, so a drawing that does not match `cells/tapline_mux4_1/tapline_mux4_1.cdl` is refused before LVS. Pins are 0.26 µm by 0.35 µm Metal1 pads on the channel level, large enough for a Via1 landing.

The NMOS starts 0.30 µm (pSD.j) above the pSD strip that kit cells draw under the `VSS` rail. That leaves no room for a contact below the lowest Metal1 level, so the `VSS` contacts sit one level up.

## Characterisation

The Liberty files `lib/tapline_tt_1p20V_25C.lib` and `lib/tapline_ss_1p08V_125C.lib` are written by the project's own characteriser, `scripts/characterise.py`, on the netlists that `signoff extract` writes into `build/extracted/`. The corners are read from the locked limits file.

| Corner | Models | VDD | Temperature |
| --- | --- | --- | --- |
| tt | `mos_tt`, `res_typ`, `cap_typ` | 1.20 V | 25 °C |
| ss | `mos_ss`, `res_wcs`, `cap_wcs` | 1.08 V | 125 °C |

Each table has 5 input slews (0.02 to 1 ns) by 5 loads (1 to 60 fF). The loads cover a chain hop of the macro (about 4 fF) and a tap wire to a multiplexer, and the outputs carry a `max_capacitance` of 60 fF and the inputs a `max_transition` of 1 ns, so a flow never reads past the tables. The input is a straight ramp whose 20% to 80% time is the table slew. Delays are taken at 50% and slews from 20% to 80%, as in the kit's own Liberty files.

| Figure | How it is measured |
| --- | --- |
| delay, transition | one ngspice run for each arc and side state holds all 25 points, each point a rising and a falling input edge; the slowest side state is kept point by point; the time step is at most 5 ps |
| energy | charge from `VDD` over each edge, less the DC leakage of the state that the edge ends in and, for a rising output, less the load's C V² |
| capacitance | charge from the input source over each edge divided by VDD, at 60 ps and 4 fF |
| leakage | DC power of every source in each input state |

Side inputs that cannot change the output in a state are held low instead of being run in both values. For `tapline_mux4_1` this gives 12 timing runs at each corner instead of 64: one for each data input, and four for each select. A unit test (`tests/test_estimates.py`) runs `D0` to `Y` at tt with `D1` to `D3` high as well as low: the delay moved by at most 0.41% over the 25 table points and both edges, on the extraction of commit a70e31e.

A cell with two outputs (`tapline_dly_1`) is measured with the other output unloaded, and each output's energy table holds the whole cell's energy for an input edge. `signoff`'s arcs check compares energy the same way.

Every ngspice run has its own folder under `build/characterise/` and one thread, and the runs of both corners share a pool of as many workers as there are cores. For the three leaves that is 32 runs: at each corner 12 timing runs and one leakage run of `tapline_mux4_1`, and two timing runs and one leakage run of `tapline_dly_1`. They took 135 s of wall time on 8 cores in a CI run on a clean clone of commit a70e31e.

`scripts/write_verilog.py` writes `verilog/CELL.v` from the tt Liberty, with `specify` delays taken at 60 ps and 4 fF. `scripts/write_datasheet.py` writes the one-page datasheets in `doc/datasheets/` from both Liberty files, each beside the nearest kit cell at the same corner.

A maintained characteriser was tried first. lctime is not served by the package registry here (it answered 403), so CharLib 1.0.0, the nearest one that is served, was tried on `tapline_dly_1` at tt. It crashed before writing a table, because the PySpice it installs with hands no `.meas` results back. With a local wrapper it wrote tables whose delays were 11 to 13% fast, because it takes the table slew as a 0 to 100% ramp, and its input capacitance (an AC sweep at 0 V) was 1.45 times lower than the charge over the swing. It also leaves the second output floating and writes no energy tables. The project therefore uses its own characteriser.

## Routed block

The routed block shows that the leaves place and route as row cells in the kit's own flow. Its netlist, `flow/tapline_block.v`, chains eight `tapline_dly_1` stages and feeds their tap outputs `T` to the data inputs of two `tapline_mux4_1`, which share the selects. `tapline_tap_1` is placed as the tap and as the end cap of every row.

| Port | Direction | Connects to |
| --- | --- | --- |
| `IN` | input | `A` of `stage0` |
| `LAST` | output | `Y` of `stage7` |
| `S0`, `S1` | input | `S0`, `S1` of both multiplexers |
| `OUT0` | output | `Y` of `mux0`, whose `D0` to `D3` are the taps of `stage0` to `stage3` |
| `OUT1` | output | `Y` of `mux1`, whose `D0` to `D3` are the taps of `stage4` to `stage7` |

The netlist is generated. To write it for another length, give the stage count, a positive multiple of 4 (one multiplexer for every four stages):

    flow/write_netlist.py 8 --output flow/tapline_block.v

`make block` (part of `make`) runs OpenROAD-flow-scripts from `FLOW_HOME` (default `/opt/orfs/flow`) on the kit's `ihp-sg13g2` platform with the configuration in `flow/`, and adds the library's LEF, tt Liberty and GDS from `build/`. Each run starts from an empty `build/block/`, and the final database and layout are `6_final.odb` and `6_final.gds` in `build/block/results/ihp-sg13g2/tapline_block/base/`. Synthesis is skipped, and port buffering and repair after global routing are off, so the block holds only the netlist's cells, the taps and the kit's `sg13g2_fill_1` and `sg13g2_fill_2`.

| Item | Value |
| --- | --- |
| Die | 40.32 µm by 34.02 µm |
| Core | 34.56 µm by 26.46 µm, 7 rows of 72 sites |
| Tap distance | 19.68 µm (41 sites) |
| Power | Metal1 rails, and `VDD` and `VSS` straps on Metal4 every 5.04 µm with pins at the top and bottom edges |
| Fill | `sg13g2_fill_1`, `sg13g2_fill_2` |
| Seed | `OR_SEED = 1` |

The tap distance keeps every transistor within 20 µm of a tie of its well (LU.a, LU.b). The tapcell command rounds its pitch down to whole tap widths, so the inner rows get a tap every 36.96 µm and the outer rows one every 16.80 µm. No point of a row is then more than 19.44 µm from the diffusion of a tap, even where a tap is left out next to an end cap.

To check the block, run from the project's root:

    signoff run signoff/tapline.toml --only routed

The `routed` check reads the `[routed]` table of `signoff/tapline.toml`, confirms that the block holds every row cell as now drawn, and runs the kit's DRC and LVS on it.

The figures below come from the CI run of commit 1d61c50 on a clean clone, on this machine's 8 cores (`NUM_CORES` follows `nproc`).

| Figure | Value |
| --- | --- |
| Instances | 143: 8 `tapline_dly_1`, 2 `tapline_mux4_1`, 18 `tapline_tap_1` (14 end caps and 4 taps), 109 `sg13g2_fill_2`, 6 `sg13g2_fill_1` |
| Utilisation | 56% of the core with the taps, 31% without |
| Routing | 0 violations after detailed routing |
| `make block` | 121 s of wall time, of which pin access took 25 s, detailed routing 29 s and the clock tree step 5 s |
| `routed` check of `signoff run` | 13 s, DRC clean and 140 devices matched |

The multiplexer is 41 sites wide, so it fits only in the inner rows whose span between the end caps has no tap (rows 1, 3 and 5). If you widen the multiplexer or add cells, widen `CORE_AREA` and `DIE_AREA` with it.

## Layout

| Folder | Holds |
| --- | --- |
| `cells/CELL/` | the schematic (`CELL.cdl`, never derived from the layout), the layout source and the pin description (`CELL.toml`) that the characteriser reads |
| `tech/`, `tapline/` | the lclayout technology, the rule reader, the shared row frame, the stick drawer and router, the characteriser and the Liberty reader and writer |
| `lef/` | committed LEF abstracts, rebuilt in CI |
| `lib/`, `verilog/`, `doc/datasheets/` | committed Liberty, Verilog models and datasheets, generated and rebuilt in CI |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, and `tests/faults/` with the deliberate test bugs that signoff plants |
| `studies/review/` | ngspice decks of the second design review |
| `doc/` | the design review table |
