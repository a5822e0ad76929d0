# Tapline

Tapline is a cell library and a programmable delay macro for the IHP SG13G2 process. The macro is a trimmable delay line for a radar front end: it sits next to the LO or the ADC on its own quiet supply and takes its tap code from the digital domain through a protected receiver. It is tiled from the library's own leaf cells, which are row cells on the kit's `CoreSite` (0.48 µm by 3.78 µm) and abut the kit's standard cells.

## Cells

| Cell | Function | Size | Made by |
| --- | --- | --- | --- |
| `tapline_dly_1` | unit delay stage, `Y = A` (chain) and `T = A` (tap) | 9 sites | lclayout from `cells/tapline_dly_1/tapline_dly_1.cdl` and its committed placement file |
| `tapline_tap_1` | tap and end cell, ties `VDD` to the NWell and `VSS` to the substrate | 7 sites | klayout.db with the kit's `ntap1` and `ptap1` PCells |
| `tapline_mux4_1` | 4:1 multiplexer, `Y` is `D0` to `D3` selected by `S1 S0`, every input equally fast | 76 sites | klayout.db, from the column list in `cells/tapline_mux4_1/tapline_mux4_1.py`, routed by the project's stick router |
| `tapline_mux2_1` | 2:1 multiplexer, `Y` is `D0` or `D1` selected by `S`, both inputs equally fast | 24 sites | klayout.db, from the column list in `cells/tapline_mux2_1/tapline_mux2_1.py`, routed by the project's stick router |
| `tapline_sdff_1` | select flip-flop, `Q` follows `D` at `CK` rising | 39 sites | klayout.db, from the column list in `cells/tapline_sdff_1/tapline_sdff_1.py`, routed by the project's stick router |
| `tapline_rx_1` | cross-domain receiver, `Y = A`, for `SDI` and `SCK` from the digital domain | 31 sites by 3 rows, a block | klayout.db with the kit's SG13_dev PCells, `cells/tapline_rx_1/tapline_rx_1.py` |

Every row leaf routes on GatPoly and Metal1 only, with its pins on Metal1, so Metal2 and above stay free for the slices. The row leaves carry no ties of their own, so you must place a `tapline_tap_1` within 20 µm of every transistor (LU.a, LU.b), as the routed block and the slices do. The receiver is the exception: it is a block of whole rows with its own ties and Metal2 inside its outline (see Cross-domain receiver).

Each cell has a one-page datasheet in `doc/datasheets/` with its delays, energy and leakage at tt and ss beside the nearest kit cell, and a Verilog model with `specify` delays in `verilog/`.

`tapline_dly_1` is three inverters. The first, in two fingers, drives one inverter for the chain output `Y` and one for the tap output `T`, so the tap wire never loads the chain.

`tapline_mux4_1` is the NAND-based multiplexer of the CDM dissertation (Section 2.3, Figure 2.5): select inverters, four NAND3 and one NAND4. Each data input drives the transistor next to the output of its NAND3, so every tap enters at the same stack position. The multiplexers exist to give a line even steps, so no input may be faster than another. In a NAND4 drawn as one stack the input next to `Y` is the fastest, because the nodes below it are already discharged when it switches: the first drawing (41 sites, tt Liberty of commit a70e31e, 60 ps and 4 fF) took 118 ps rising and 124 ps falling from `D0` and 131 ps and 144 ps from `D2`. The NAND4's pull-down is therefore four NMOS stacks of 0.30 µm, the narrowest Activ that holds a contact (Cnt.a plus twice Cnt.c), with the inputs in rotated order, so that every input sits once at every stack position:

| Stack | From `Y` to `VSS` |
| --- | --- |
| A | `N3`, `N1`, `N0`, `N2` |
| B | `N1`, `N0`, `N2`, `N3` |
| C | `N2`, `N3`, `N1`, `N0` |
| D | `N0`, `N2`, `N3`, `N1` |

The shared Selector balance study compares stacks of 0.30 µm and 0.48 µm on the schematic. Rerun for this cell, both balanced the inputs to within 0.3 ps at tt and 1.1 ps at ss, but the 0.48 µm stacks double the gate load on each NAND3 and trade 20 ps of rise for 14 ps of fall (149 / 122 ps against 128 / 132 ps at tt), so the cell uses 0.30 µm. The order of the table is also mirror-symmetric: reading the stacks from the right, with `N0` and `N3` and `N1` and `N2` exchanged, gives the same stacks, so the cell is drawn as a mirror image about its middle. The NAND3 of `D0` and `D1` sit on the left around the `S1` inverter, those of `D2` and `D3` on the right around an `S0` inverter, each pair with its outputs at the outer ends, and the NAND4 between them. Each side makes its own `S0B`, so only `S0` and `S1` cross the NAND4.

The NAND4's PMOS are drawn apart from its NMOS, two on each side of the stacks, because gates under a PMOS can be reached from the channel only. The cell is 76 sites wide (90 columns of 0.40 µm), against 21 sites for the kit's `sg13g2_mux4_1` and 41 for the first drawing (48 columns). The stacks take 33 columns where one stack took 9, the PMOS apart from them 14 columns with their gaps, and the `S1` inverter between the left NAND3 4 more. Every `N` net crosses the cell, so the wiring adds 54 ps to 60 ps to the schematic's delay at tt (190 / 186 ps from `D0` at 60 ps and 4 fF in the tt Liberty of commit 67513ba, against 128 / 132 ps on the schematic in the rerun study), and the datasheet gives the extracted figures.

`tapline_mux2_1` is the 2:1 multiplexer of the plan: one select inverter, two NAND2 with the data transistor next to the output, and an output NAND2 whose pull-down is two stacks of 0.48 µm in opposite order (`N0` next to `Y` in one, `N1` in the other). The output NAND2 is drawn as a mirror image about its `Y` column, with both PMOS over the middle, between the NAND2 of `D0` on the left and that of `D1` on the right. It is 24 sites wide, against 10 sites for the kit's `sg13g2_mux2_1`.

`tapline_sdff_1` holds one bit of the tap code and passes it to the next flip-flop of the shift chain. It is a master-slave flip-flop with transmission gates. Two inverters make the local clocks `CKB` and `CKI` from `CK`, an inverter buffers `D` into the master, and each latch holds its node through an inverter and a feedback transmission gate, so no gate ever fights another. `Q` is driven by an inverter in two fingers outside the slave loop, because in the radar macro it drives the next flip-flop and a code track of about 230 µm of Metal2 with eight multiplexer select inputs. The cell has no reset, and its state at power-up is unknown until three (bringup) or five (radar) rising `SCK` edges have loaded a code.

`tapline_tap_1` is seven sites wide because the `ntap1` PCell draws nBuLay 0.24 µm around its diffusion. Seven sites keep that nBuLay at least 0.75 µm (half of NBL.b) inside each side edge, so taps abut each other, and any cell, with any gap between them.

## Getting started

Two commands do everything on a fresh machine, from the project's root:

| Command | Does |
| --- | --- |
| `make` | checks the tools, creates the Python environment, generates and draws every leaf into `build/gds/`, writes their LEF into `build/lef/`, extracts them and characterises them into `build/lib/`, `build/verilog/` and `build/doc/datasheets/`, and places and routes the block in `build/block/` |
| `make test` | runs `make`, the shift chain timing of the routed block (printing its worst setup and hold slack at tt and ss), the unit tests, `signoff run signoff/tapline.toml` and `signoff run signoff/macro.toml`, and prints the wall time of each stage |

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

`tapline_mux4_1`, `tapline_mux2_1` and `tapline_sdff_1` are drawn with klayout.db, because lclayout could not make them. For the first `tapline_mux4_1` (one NAND4 stack), a bounded attempt gave each of lclayout's placers four placement candidates and 200 routing iterations: none had found a placement after 25 minutes, when each run was stopped. Placement files written for three two-row arrangements loaded at once, but the router had not converged after 200 iterations (400 for two of them), and no GDS was written. Its conflicts were spread over every column, which points at too little Metal1 and poly across the row on lclayout's grid rather than one crowded spot.

For `tapline_mux2_1` the bounded attempt allowed four placement candidates and 200 routing iterations for each placer. The Euler placer (`flat`, which `meta` also chose for this cell, as its log shows) found two placements, and neither routed in 200 iterations (about 2 minutes each). The hierarchical placer (`--placer hierarchical`) found one, which routed in 101 iterations, but lclayout left `Y` open between the PMOS and NMOS drains and failed its own LVS check, so no GDS was written.

For `tapline_sdff_1` the bounded attempt allowed four placement candidates and 200 routing iterations for each placer. The hierarchical placer (`meta`) found one placement, whose routing had not converged after 200 iterations (5.5 minutes). The Euler placer (`flat`) found four, and none routed in 200 iterations (about 4 minutes each). Both runs then stopped on their own without a GDS.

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

The flip-flop needs two more things from the drawer, because the drawer puts one gate net on the PMOS and the NMOS of a column while a transmission gate takes opposite clocks on its two transistors:

- Each latch's two transmission gates are drawn as a pair of columns. The `CKI` column holds the input gate's PMOS and the feedback gate's NMOS, and the `CKB` column holds the feedback gate's PMOS and the input gate's NMOS. The outer diffusion columns then carry the input and the feedback node crossed, and the latch node between them is split by a break, whose poly joins its PMOS and NMOS contacts under the wires that cross the pair.
- Its signal contacts may sit on any Metal1 level inside their Activ (`choose_contacts`): the router picks the level, and the drawing puts the contact where the route reached it. With the fixed contact levels of the multiplexer, none of the arrangements tried settled: about twenty orders of the six groups of columns (clock, data, master gates, master inverters, slave gates, slave inverters), each with up to four seeds and 100 to 300 iterations, and 120 random orders at 120 iterations. With chosen levels and the split latch node, the order in the drawing script routes in 20 iterations.

The multiplexers' balanced output gates need narrower and one-sided transistors:

- A diffusion column may carry no PMOS or no NMOS, and an NMOS run may be narrower than 0.96 µm (`n_activ`, at least 0.30 µm and inside the NMOS band). Its contacts sit on the levels that fit inside it with Cnt.c. The `tapline_mux4_1` stacks (0.80 µm to 1.10 µm) hold their contacts on the `VSS` level, so the level above runs free over them. The `tapline_mux2_1` stacks (0.96 µm to 1.44 µm) hold theirs on the drain level.
- A gate may take a poly contact off the channel wherever its poly can reach without coming within Gat.d of Activ: above the channel where it has no PMOS, below its NMOS where that is narrow enough, and on the NMOS levels where it has no NMOS. A net can then reach its gates from both sides of another net's wire.
- A second poly lane for the select nets runs under the narrow `tapline_mux4_1` stacks, 0.31 µm to 0.44 µm above the `VSS` rail. It can be entered only in the break columns at its ends, because a poly pad beside such a stack would come within Gat.d of its Activ. The drop from the lane to the pad is as wide as the pad, so that no notch narrower than Gat.b is left beside it.
- A poly pad also claims the levels next to its own in the next column over, where the levels are closer than 0.45 µm, because two pads there would meet corner to corner within Gat.b.
- A drawing script may plan a Metal1 level for a crowded net over a range of columns (`LANES`). Horizontal wire on any other level costs four times as much there.

The arrangements of `tapline_mux4_1` that were tried before the drawn one did not route. With the NAND4's PMOS over two of the stacks, or with the stacks at the top of the NMOS band, between 4 and 36 resources were still shared after 300 to 1500 iterations, over several seeds. The reason is the row's capacity: at a `VSS` column between the stacks, every `N` net, `Y` and two select nets must cross on one of seven tracks. With the PMOS apart and the lanes planned, the router settles. The lane plan and the seed in the drawing script were chosen from a sweep of all 24 orders of the four `N` lanes over several seeds, keeping the routed drawing whose extracted input spread (the `selector` bench) was lowest at tt and ss.

Poly pads of one net that the route leaves closer than Gat.b are joined into one shape. Every row leaf carries a `VDD` text on its NWell, because Magic's resistance extraction keeps an unnamed well apart from `VDD`. The well is still tied to `VDD` only by the tap.

## Cross-domain receiver

`tapline_rx_1` is the one place where the digital domain reaches the quiet macro. `SDI` and `SCK` each pass through one. `A` comes from a driver on the digital supply, through a series resistor into the gate node, which two clamps hold near `VSS` under ground stress. A Schmitt trigger takes the gate node, and an inverter drives `Y`, so `Y = A`.

| Port | Direction | Connects to |
| --- | --- | --- |
| `A` | input | the digital driver of `SDI` or `SCK`, which swings between `VSSD` and the digital supply, taken at the quiet supply's voltage of each corner (1.08 V at ss, 1.2 V at tt, 1.32 V at ff) |
| `Y` | output | `D` or `CK` of the select flip-flops |
| `VDD`, `VSS` | supply | the quiet supply `VDDQ` and `VSSQ` |
| `VSSD` | bias | the digital ground, sensed by a wire that carries no supply current |

| Device | Value | Between |
| --- | --- | --- |
| series resistor | `rppd`, 1 µm by 6.6 µm, about 1.8 kΩ | `A` and the gate node |
| main clamp | `sg13_lv_nmos`, 40 µm in 8 fingers, 0.13 µm | gate node and `VSS` |
| clamp gate divider | two `rhigh`, 0.5 µm by 6.08 µm, about 20 kΩ each | `VSSD`, clamp gate and `VSS` |
| clamp gate bound | two diode-connected `sg13_lv_nmos` of 4 µm in series each way | clamp gate and `VSS` |
| reverse clamp | `sg13_lv_nmos`, 20 µm in 4 fingers, its gate on `VSS` through one more `rhigh` | gate node and `VSS` |
| Schmitt trigger | stacks of 0.8 µm and 1 µm NMOS and of 0.8 µm and 2.8 µm PMOS, feedback NMOS of 1 µm to `VDD` and feedback PMOS of 1.6 µm to `VSS` | gate node to `MID` |
| output inverter | 0.74 µm NMOS, 1.12 µm PMOS | `MID` to `Y` |

The main clamp conducts while `VSSD` is above `VSS`, for the whole of a discharge, and the divider halves a normal ground offset on its gate. The bound keeps the clamp's own oxide within 1.65 V, and the reverse clamp holds the gate node when `VSSD` falls below `VSS`. The values are those of the Tapline architecture, Receiver design values.

### Layout

The receiver is a block of three rows, 31 sites by 3 rows (14.88 µm by 11.34 µm), with LEF class BLOCK, and carries its own `ptap1` and a 1 µm wide `ntap1`. Its rails lie at the row edges (`VSS` at 0 and 7.56 µm, `VDD` at 3.78 µm and 11.34 µm), so it abuts the tap leaves and kit cells of a slice's rows, with the second row flipped. The `VDD` rail at 3.78 µm is drawn only as stubs at the side edges, because the clamps stand across it. Three rows are needed because the resistors are 7.3 µm to 7.82 µm long: two rows leave 6.58 µm for an upright resistor, and lying flat the four of them leave too little width for the trigger beside 5 µm clamp fingers. At 31 sites, a receiver slice needs 31 sites plus two 7-site tap leaves and 8 track sites, 53 in all, so the receiver never sets the slice pitch (at least 98 sites for `tapline_mux4_1`).

| Region | Holds |
| --- | --- |
| bottom two rows, left | the series resistor, upright, with `A` on its lower head, and the reverse clamp's `rhigh` |
| bottom two rows, middle | the reverse clamp and the main clamp, 5 µm fingers sharing a source column, their sources straight into the `VSS` rail at 7.56 µm and their drains joined by a Metal2 plate to the series resistor's upper head, with a ptap column beside them |
| bottom two rows, right | the divider (one `rhigh` flat under the clamps, with `VSSD` on its head) and the bound pairs |
| top row | the trigger and the output inverter in four NMOS and PMOS columns, the ntap and `Y` |

`A`, `Y` and `VSSD` are Metal2 pins, and Metal2 is used inside the outline only. The drawing script reads `cells/tapline_rx_1/tapline_rx_1.cdl` and refuses to write a layout whose devices differ from it. Each PCell subcell is named after the cell (`tapline_rx_1_ptap1_1`), because the tap leaf's `ntap1` and `ptap1` have other sizes and a merge of leaf GDS files by cell name would combine them.

A scratch slice of tap leaves, the receiver and kit fill and inverter cells on both sides, in three rows, passed the kit's KLayout DRC (main and maximal rules) when the tap leaves stand in one column. Tap leaves two sites apart in neighbouring rows fail NBL.a inside the taps with or without the receiver, so the tiler must keep them in one column. The scratch builder is not part of the project.

`tapline_rx_bare` is the same drawing without the two clamps, the divider and the bound, drawn by the same script with `-rd variant=bare`. Its `VSSD` pin is a pad joined to nothing, so both receivers wire into a bench the same way. It exists for the crossing bench only, and you must never use it in a macro.

### First stage

The first stage is a six-transistor Schmitt trigger, sized with the study `studies/receiver` (its README gives the runs). Its thresholds are taken from DC sweeps, because within a few millivolts of a threshold the trigger switches in microseconds at ss and −40 °C. A 100 ns triangle therefore reads the hysteresis up to 0.25 V too wide, and a trigger sized on such triangles could not meet both the ss window and 0.25 V at ff and 125 °C.

### Benches

`signoff/macro.toml` (kind analog, corners tt, ss and ff) runs three benches on the extracted receiver, each at −40 °C and 125 °C at every corner, and the crossing bench below at each corner's own temperature. Its rows are in `signoff/macro.limits.toml`.

| Bench | What it does |
| --- | --- |
| `rx_hysteresis` (`benches/rx_hysteresis.py`) | sweeps the driver up and down in 1 mV DC steps with `VSSD` 0.2 V below, level with and 0.2 V above `VSS`, and takes each threshold at `A` where `Y` crosses half of `VDD` |
| `rx_offset` (`benches/rx_offset.sp`) | holds `VSSD` 0.2 V above and below `VSS` with an ideal driver on `VSSD` low and high, and prints the current into `A` and `Y` as a share of `VDD` |
| `rx_ground_step` (`benches/rx_ground_step.py`) | drives edges of 2.4 ns and 24 ns on `A` with `VSSD` stepped by 0.2 V in 0.1 ns, and counts rising `Y` edges |

In `rx_ground_step`, each edge meets the step that pushes `A` back across the threshold it has just passed: `VSSD` falls during a rising edge and rises during a falling one. A step the other way only moves `A` further on. For each edge the step start is set on a grid of 9 points across the edge, then bisected to 10 ps around the start where the first stage's switching moment (`MID` crossing half of `VDD`) moves from after the step to before it. That is 64 transients at each corner and temperature. Every run's count of rising `Y` edges is judged, and a run in which the first stage never switches, `Y` does not end where `A` went, or ngspice stops, fails the bench.

| Row | Limit | Corners |
| --- | --- | --- |
| `rx_hysteresis` | at least 0.25 V | tt, ss, ff |
| `rx_threshold_low` | at least 0.3 V | ss |
| `rx_threshold_high` | at most 0.78 V | ss |
| `rx_input_current` | at most 10 µA | tt, ss, ff |
| `rx_output_low`, `rx_output_high` | `Y` within 10% of each rail | tt, ss, ff |
| `sck_single_shift` | exactly one rising `Y` edge per rising edge on `A` | tt, ss, ff |
| `sck_no_false_shift` | no rising `Y` edge per falling edge on `A` | tt, ss, ff |

The thresholds are bound at ss only, because the limits there (0.1 V inside the swing of a driver on a ground 0.2 V away, at 1.08 V) are the tightest while the digital supply sits at the quiet supply's voltage. With the quiet supply at 1.32 V, the digital supply at 1.08 V and `VSSD` 0.2 V below `VSSQ`, the receiver fails to pass `SCK` at ss and −40 °C, so no code loads.

The figures below come from `signoff run signoff/macro.toml` in the CI run of commit b283128 on a clean clone (SIGNOFF PASS). That run took 93 s of wall time on 8 cores, of which the three benches took 79 s together. Each `rx_ground_step` run took 67 s to 72 s, each `rx_hysteresis` run 5 s to 10 s and each `rx_offset` run 1 s to 4 s, all sharing the cores. Each threshold moves by at most 4 mV between the three `VSSD` offsets, and the table gives the figures with `VSSD` level with `VSS`.

| Corner | Hysteresis (V) | Lower threshold (V) | Upper threshold (V) | Most current into `A` (µA) |
| --- | --- | --- | --- | --- |
| tt, −40 °C | 0.386 | 0.403 | 0.789 | 0.011 |
| tt, 125 °C | 0.354 | 0.421 | 0.775 | 2.74 |
| ss, −40 °C | 0.337 | 0.372 | 0.709 | 0.0005 |
| ss, 125 °C | 0.319 | 0.384 | 0.703 | 0.57 |
| ff, −40 °C | 0.426 | 0.438 | 0.864 | 0.089 |
| ff, 125 °C | 0.378 | 0.466 | 0.844 | 7.81 |

The most current into `A` flows with `VSSD` 0.2 V below `VSS` and the driver low, where the gate node sits about 0.2 V below `VSS`. `Y` stayed within 0.01% of its rail in every case, and `rx_ground_step` counted exactly one rising `Y` edge for every rising edge and none for every falling edge, in 64 transients at each corner and temperature.

The fault `rx_trigger_feedback_narrow` (`tests/faults/rx_trigger_feedback_narrow.patch`) draws the trigger's feedback transistors 0.5 µm wide in the schematics and the drawing. The cells still pass DRC and LVS, and `rx_hysteresis` must fail: in a scratch copy the hysteresis fell to 0.217 V at ff and 125 °C, and only that row failed.

### Crossing bench

The crossing bench (`crossing`, `benches/crossing.py` with the decks of `tapline/crossing.py`) stresses the unpowered receiver through its digital ground, once as `tapline_rx_1` and once as `tapline_rx_bare`, on their extracted netlists at tt, ss and ff. Each case is one deck:

| Part | Model | Source |
| --- | --- | --- |
| Human-body network | 100 pF charged to ±250, ±500, ±1000 and ±2000 V, 1.5 kΩ, and 1.487 µH or 8.904 µH, for a 10% to 90% rise of 2 ns or 10 ns into a short | the CDM dissertation, Section 1.1; the inductance is solved from the series RLC |
| `VSSD` bus | 0.5 Ω from the stressed pin to the link | the CDM dissertation, Section 2.5 (the resistance that one tap location added) |
| Ground link | one `diodevdd_4kv` and one `diodevss_4kv` of the kit, anti-parallel | stand-in for `tapline_apd_1` (`plan:project:kit_diode_link`) |
| `VSSQ` bus | 0.75 Ω from the link to the grounded `VSSQ` pin | the CDM dissertation, Section 3.5 (separated ground routing) |
| Digital domain | 100 pF from `VDDD` to `VSSD` and an ideal diode from `VSSD` to `VDDD` | the Tapline architecture, Benches |
| Driver | the kit's `sg13g2_inv_1` on `VDDD` and `VSSD`, its input tied to `VSSD` (low) or `VDDD` (high) | the same |
| Receiver | `VDD` and `VSS` on the grounded `VSSQ` pin, `VSSD` on the stressed pin, 4 fF on `Y` | the quiet supply is unpowered and held by the macro's decoupling |

The driver's ground taps `VSSD` at the stressed pin and the receiver's at the grounded `VSSQ` pin, so every bus drop adds to the receiver's gate-source voltage (Equation 2.1 of the CDM dissertation, Section 2.5, without its I5 R_VSS2b term).

Each deck runs two transients from the same start. The discharge window covers 100 ns in steps of at most 50 ps. The aftermath window runs to 20 µs in steps of at most 5 ns and counts only what comes after 100 ns, and by its end the discharge current must have fallen below 0.01% of its peak. The aftermath matters after a negative stress with the driver input low: the receiver's protection current then charges the digital domain through the driver's PMOS, and once `VSSD` returns, the driver output and the receiver gate sit at that charge while the quiet domain is unpowered.

The bench probes every extracted MOS finger of the receiver, gate to source, gate to drain and gate to bulk, and names it after its schematic device by its model and its gate and channel nets. It prints, for each case, `VSSD` minus `VSSQ`, the current, the driver output against its own ground and the receiver NMOS (`MN1`) gate-source peak with and without the clamps, then every device's oxide peaks, each with the driver state (and the window) that set it. Every signed peak goes to `crossing_peaks.csv` in the bench's run folder, and `scripts/crossing_table.py` prints the table below from it. A deck that ngspice cannot finish, an unreadable line, a missing probe or a discharge that has not ended fails the bench.

| Row | Figure | Limit |
| --- | --- | --- |
| `crossing_lower` | without-clamp minus with-clamp `MN1` peak, every level, polarity, rise and driver state | at least 0 V |
| `crossing_ratio` | with-clamp over without-clamp `MN1` peak, at the same points | at most 0.8 |
| `crossing_stress` | without-clamp `MN1` peak at 500 V and above | at least 1 V |
| `crossing_oxide` | largest peak across any thin oxide of `tapline_rx_1` | at most 1.65 V |
| `crossing_stretch` | with-clamp `MN1` peak at 2000 V (stretch) | at most 1.5 V |

The fault `clamp_gate_resistor_cut` (`tests/faults/clamp_gate_resistor_cut.patch`) removes `XRSENSE`, the `rhigh` from `VSSD` to the clamp gate, from the schematic and the drawing of `tapline_rx_1`. The cut cell still passes DRC and LVS (`signoff run signoff/macro.toml --only drc,lvs` on a patched scratch copy), and `crossing_ratio` must fail. In the fault run of the same CI run, every point of positive stress was over 0.8 (0.85 to 0.98) while negative stress stayed at 0.32 or less, and the row failed as the entry requires.

The figures below come from `signoff run signoff/macro.toml` in the CI run of commit b04775a on a clean clone (SIGNOFF OPEN, with `crossing_oxide` open), printed by `scripts/crossing_table.py`. Each figure is the worse of the two driver states, and the ratio is the worst of the two. The bench ran 64 decks at each corner in 126 s to 154 s of wall time a corner, with a third of the 8 cores each (249 s to 306 s of ngspice), and no deck took longer than 12 s. Its fault run took 93 s to 96 s a corner, and the whole `macro` stage 354 s.

| Corner | Stress | Rise (ns) | VSSD − VSSQ (V) | Without clamps (V) | With clamps (V) | Ratio | Worst thin oxide (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | +500 V | 2 | +2.74 | +2.44 | +0.55 | 0.22 | 1.07 (MCLAMP gate-source, driver low) |
| tt | +500 V | 10 | +2.62 | +2.34 | +0.42 | 0.18 | 1.05 (MCLAMP gate-source, driver low) |
| tt | -500 V | 2 | -2.38 | -2.11 | -0.55 | 0.26 | 0.82 (MCLAMP gate-source, driver low) |
| tt | -500 V | 10 | -2.28 | -2.04 | -0.52 | 0.25 | 0.81 (MCLAMP gate-source, driver high) |
| tt | +2000 V | 2 | +8.00 | +7.69 | +0.74 | 0.10 | 1.49 (MCLAMP gate-source, driver low) |
| tt | +2000 V | 10 | +7.52 | +7.23 | +0.52 | 0.07 | 1.46 (MCLAMP gate-source, driver low) |
| tt | -2000 V | 2 | -6.43 | -6.14 | +1.80, aftermath | 0.29 | 1.80 (MCLAMP gate-source, driver low, aftermath) |
| tt | -2000 V | 10 | -6.06 | -5.79 | +1.82, aftermath | 0.31 | 1.82 (MCLAMP gate-source, driver low, aftermath) |
| ss | +500 V | 2 | +2.67 | +2.39 | +0.50 | 0.21 | 1.06 (MCLAMP gate-source, driver low) |
| ss | +500 V | 10 | +2.54 | +2.29 | +0.35 | 0.15 | 1.04 (MCLAMP gate-source, driver low) |
| ss | -500 V | 2 | -2.31 | -2.06 | -0.53 | 0.26 | 0.72 (MCLAMP gate-source, driver low) |
| ss | -500 V | 10 | -2.21 | -2.00 | -0.52 | 0.26 | 0.71 (MCLAMP gate-source, driver low) |
| ss | +2000 V | 2 | +7.95 | +7.65 | +0.73 | 0.10 | 1.54 (MCLAMP gate-source, driver low) |
| ss | +2000 V | 10 | +7.46 | +7.20 | +0.47 | 0.06 | 1.51 (MCLAMP gate-source, driver low) |
| ss | -2000 V | 2 | -6.38 | -6.11 | +1.67, aftermath | 0.27 | 1.68 (MCLAMP gate-source, driver low, aftermath) |
| ss | -2000 V | 10 | -6.01 | -5.78 | +1.69, aftermath | 0.29 | 1.69 (MCLAMP gate-source, driver low, aftermath) |
| ff | +500 V | 2 | +2.78 | +2.48 | +0.55 | 0.22 | 1.07 (MCLAMP gate-source, driver low) |
| ff | +500 V | 10 | +2.66 | +2.38 | +0.45 | 0.19 | 1.05 (MCLAMP gate-source, driver low) |
| ff | -500 V | 2 | -2.42 | -2.15 | +0.64, aftermath | 0.30 | 0.84 (MCLAMP gate-source, driver low) |
| ff | -500 V | 10 | -2.32 | -2.08 | +0.63, aftermath | 0.30 | 0.83 (MCLAMP gate-source, driver high) |
| ff | +2000 V | 2 | +8.03 | +7.73 | +0.70 | 0.09 | 1.47 (MCLAMP gate-source, driver low) |
| ff | +2000 V | 10 | +7.55 | +7.26 | +0.53 | 0.07 | 1.44 (MCLAMP gate-source, driver low) |
| ff | -2000 V | 2 | -6.45 | -6.17 | +1.96, aftermath | 0.32 | 1.96 (MCLAMP gate-source, driver low, aftermath) |
| ff | -2000 V | 10 | -6.08 | -5.83 | +1.98, aftermath | 0.34 | 1.99 (MCLAMP gate-source, driver low, aftermath) |

Within the discharge window every thin oxide stays within 1.65 V: the worst is `MCLAMP` gate to source, 1.54 V at ss, +2000 V, 2 ns. The worst ratio is 0.35, at tt and −250 V, and the weakest stress without the clamps at 500 V and above is 2.00 V (ss). After −2000 V with the driver input low, the aftermath window takes the gate node to +1.69 V (ss), +1.82 V (tt) and +1.99 V (ff), over the 1.65 V of `crossing_oxide`, so that row is open (`macro:spec:crossing_oxide`) and the stretch row is missed. The study `studies/aftermath` shows on the schematic that a PMOS of 1 µm from the gate node to `VDD` would hold it to 1.21 V; it is not part of the drawn receiver, because it changes the receiver and needs a design review first.

Three tests compare the bench's figures with second estimates on the schematic of `tapline_rx_bare` at tt, 500 V of both polarities (`tests/test_crossing.py`):

| Figure | Second estimate | Tolerance |
| --- | --- | --- |
| peak current of the human-body network into a short, 2 ns and 10 ns | 500 V over 1.5 kΩ, 333 mA; the rise against 2 ns and 10 ns | 15% (the capacitor loses about 9% of its charge during a 10 ns rise); 5% for the rise |
| `VSSD` minus `VSSQ` peak | the link's DC drop at the simulated peak current plus that current through both buses | 10% |
| receiver peak without clamps | that estimate plus the driver output's own offset from its ground at the moment the ground peaks (the V_A − V_B term) | 10% |

Each comparison fails on a result of the opposite sign, and a factor of 2 lies outside each tolerance.

## Characterisation

The Liberty files `lib/tapline_tt_1p20V_25C.lib` and `lib/tapline_ss_1p08V_125C.lib` are written by the project's own characteriser, `scripts/characterise.py`, on the netlists that `signoff extract` writes into `build/extracted/`. The corners are read from the locked limits file.

Every cell with transistors is extracted with wire resistance (`parasitics = "rc"` in `signoff/tapline.toml`), because capacitance alone ran 9 to 14% fast on a sky130 gate. `tapline_tap_1` has no transistor and keeps `"c"`. Magic's SG13G2 extraction gives poly no resistance, so the change is small on these leaves. On `tapline_dly_1` at tt, 60 ps and 4 fF, `A` to `Y` went from 75.15 ps rising and 78.16 ps falling to 75.69 ps and 78.68 ps, and at ss from 107.12 ps and 111.52 ps to 107.70 ps and 112.08 ps. Both were characterised by the characteriser of commit fbaf05b, on the two extractions of the same layout.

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

Every ngspice run has its own folder under `build/characterise/` and one thread, and the runs of both corners share a pool of as many workers as there are cores. For the six characterised cells that is 67 runs: at each corner 12 timing runs and one leakage run of `tapline_mux4_1`, four timing runs and one leakage run of `tapline_mux2_1`, two timing runs and one leakage run of `tapline_dly_1`, nine runs of `tapline_sdff_1`, of which six are constraint searches, and one timing run and one leakage run of `tapline_rx_1`, and besides these three receiver runs of `tapline_rx_1` in all (see Receiver below). The searches start first, because they are the longest. In the CI run of commit 67513ba on a clean clone, the `characterise` stage of `make test` (extraction, the 67 runs, the Verilog models and the datasheets) took 517 s of wall time on 8 cores, against 356 s for the 57 runs of five cells before the two multiplexers were drawn (commit b04775a). The flip-flop's searches ran 910 transients at tt and 916 at ss in the CI run of commit b283128.

`scripts/write_verilog.py` writes `verilog/CELL.v` from the tt Liberty, with `specify` delays taken at 60 ps and 4 fF. `scripts/write_datasheet.py` writes the one-page datasheets in `doc/datasheets/` from both Liberty files, each beside the nearest kit cell at the same corner.

### Flip-flops

`tapline_sdff_1` is characterised by `scripts/characterise.py` with the other cells, on the netlist that `signoff extract` writes. Its description file marks it as a flip-flop and gives it its own load index:

| Key | Meaning |
| --- | --- |
| `flip_flop` | `clocked_on` and `next_state`, the clock and data pins of the Liberty `ff` group |
| `loads_pf` | the cell's own loads, which replace the library's in every table of its output |
| `kit_held` | kit pins that the datasheet holds for every kit figure, such as `RESET_B` at 1 |
| `macro_load` | the output load in the macro (`load_pf`) and what makes it up (`text`), which the datasheet quotes |

The loads run from 1 fF to 0.3 pF, because in the radar macro `Q` drives about 230 µm of Metal2 and ten multiplexer select inputs, about 0.15 pF. The characteriser takes a flip-flop with one clock, one data pin and one output that follows `IQ`, and refuses any other.

The Liberty entry follows the forms of the kit's `sg13g2_dfrbpq_1`:

| Group | Index | Holds |
| --- | --- | --- |
| `Q`, timing `rising_edge` from `CK` | `CK` slew by `Q` load | delay and transition |
| `Q`, internal power from `CK` | `CK` slew by `Q` load | energy of a clock edge that moves `Q` |
| `D`, timing `setup_rising` and `hold_rising` | `D` slew by `CK` slew | `rise_constraint` for a rising `D`, `fall_constraint` for a falling one |
| `CK`, timing `min_pulse_width` | `CK` slew | `rise_constraint` for the high pulse, `fall_constraint` for the low one |
| `CK` and `D`, internal power | slew | the pin's own energy, one group for each state (`D&Q` and `!D&!Q` for `CK`, `CK` and `!CK` for `D`), then a default group that repeats the first |
| `leakage_power` | `CK`, `D` and the stored bit as `Q` | all eight states |

Each figure is measured as follows:

| Figure | How it is measured |
| --- | --- |
| `CK` to `Q` | one batch run holds all 35 points. A first clock pulse stores 0, then `Q` rises, holds for one clock, falls and holds for one clock, and `D` moves inside the low phases, 0.8 ns before the next clock edge |
| `CK` energy | the clock edges of the same run that leave `Q` steady, at 4 fF |
| `D` energy | one batch run. `D` rises and falls with `CK` low, and with `CK` high each `D` edge moves away from the bit that the clock edge before it stored |
| capacitance | charge from the input source over a steady edge at 60 ps and 4 fF. For `D`, the greater of `CK` low and high is kept |
| leakage | one transient visits the eight states, holds each for 3 ns and averages the current of every source over its last 1 ns, because a DC operating point cannot choose the stored bit |
| setup, hold, pulse width | one ngspice session for each table, with a search at each of its points |

Energy is taken from `VDD` over each edge's window, less the DC current of the state the edge ends in and less the load's C V² where the edge charges it, as for the gates. Every window must start at least 0.8 ns after the edge before it. With 0.2 ns, the master was still settling from the data edge at ss, and 6 fJ of it fell in the window of the clock edge that moves `Q`.

### Constraint definition

A setup, hold or pulse width passes where `Q` ends within 2% of the rail that it must reach, and where its `CK` to `Q` delay is at most 10% longer than with `D` settled long before. The delay runs from the 50% point of `CK` to the last 50% crossing of `Q`, so a glitch that recovers counts as a push-out. Each table value is the least passing value, to 1 ps. Setup and hold are counted between the 50% points of `D` and `CK`, so a negative hold lets `D` change before the clock edge. A pulse width runs between the 50% points of `CK`. A pulse that is narrower than its ramp turns back before the far rail, as a triangle. Each width is the greater of the widths that store a 0 and a 1.

The setup and hold runs start from the other bit, which a first clock pulse stores, so that `Q` must move at the tested edge. A hold run settles `D` at the bit to store and moves it back after the edge.

Each table runs in one `ngspice -p` process. Python sends the commands for one transient, ends them with an `echo` marker, and reads the output up to that marker. A process that ends before its marker, or prints a value that is missing or not a number, stops the characterisation with an error.

The search at each point runs as follows:

1. The top of the window leaves `D` settled long before or long after the clock edge, and its delay is the reference. The window is ±(0.3 ns plus both ramps) for setup and hold, and 1 ps to the ramp plus 1 ns for a pulse width.
2. A guess from the points before it is bracketed first: the row above shifted by the change along this row, 5 ps either side, with the step doubled each time it misses.
3. The bracket is closed by the secant through the two nearest measured points. Bisection is used instead where the secant leaves the bracket, where a fail has no delay, or where two secant steps shrank the bracket by less than half.

A window whose top fails or whose bottom passes is an error, and so is a bracket still wider than 1 ps after 40 transients.

`signoff`'s arcs check tests the cell at each setup, hold and pulse width table at one grid point. It expects the cell to work just above the table value (6 ps to 14 ps above it in the `signoff run` of this change) and to be disturbed 30% short of it. For a negative value, 30% short is 30% further from zero. In the `signoff run` of this change, every such item passed at tt and ss.

A study over every grid point of the six tables at both corners (240 points), run once with a script that is not part of the project on the extraction of this layout, ran one transient at the value 30% short and one where `signoff` tests that the cell works:

| Point | Result |
| --- | --- |
| 30% short | `Q` ends wrong at 171 points, and at the other 69 `CK` to `Q` is pushed out by 10.8% to 135% |
| where `signoff` tests that the cell works | pushed out by at most 9.3% |

The margin is thinnest where a value is small. At −7.6 ps, 30% short moves `D` by 2.3 ps, and the push-out there is 11.5%. The 37 points with a push-out under 20% at 30% short have values between −64 ps and 105 ps. A value near zero leaves a 30% test little room with any share, so the 10% share stays.

`scripts/write_verilog.py` writes a flip-flop whose state starts unknown, as the cell powers up, and goes unknown on a timing violation. Its `specify` block holds the `CK` to `Q` path at 60 ps and 4 fF, a `$setuphold` with the greater of the rising and falling `D` values at 60 ps, which may be negative, and a `$width` for each pulse level.

A maintained characteriser was tried first. lctime is not served by the package registry here (it answered 403), so CharLib 1.0.0, the nearest one that is served, was tried on `tapline_dly_1` at tt. It crashed before writing a table, because the PySpice it installs with hands no `.meas` results back. With a local wrapper it wrote tables whose delays were 11 to 13% fast, because it takes the table slew as a 0 to 100% ramp, and its input capacitance (an AC sweep at 0 V) was 1.45 times lower than the charge over the swing. It also leaves the second output floating and writes no energy tables. The project therefore uses its own characteriser.

### Receiver

`tapline_rx_1` is characterised with the other cells, with `VSSD` held at 0 V. Its description file names `VSSD` under `bias`, and every deck ties a bias port with a DC source of that value. The Liberty files give `VSSD` as a second `pg_pin` of type `primary_ground` with `voltage_map (VSSD, 0)`, as the kit's IO cells do with their second ground, and `A` and `Y` stay related to `VDD` and `VSS`. The LEF gives `VSSD` as an input of use GROUND with no SHAPE ABUTMENT (`VSSD:bias` for `scripts/write_lef.tcl`), because a wire from the macro's `VSSD` pin reaches it, and the Verilog model leaves it out, as it leaves out `VDD` and `VSS`. The kit has no Schmitt-trigger buffer, so the datasheet sets no kit cell beside it (`no_kit_cell` in the description file says why).

The same `make lib` measures the receiver figures of the datasheet at tt, ss and ff, the corners of `signoff/macro.limits.toml`, each at its own temperature, and writes them to `build/lib/tapline_rx_1.receiver.toml`. A corner that is also in the locked limits file must be the same there. One run a corner drives `A` with a triangle from 0 V to `VDD` and back, 50 µs each way, and takes each threshold where `Y` crosses half of `VDD`. The trigger switches slowly near its thresholds, so a 200 ns ramp read them 36 mV to 58 mV outside a DC sweep on the schematic, and a 10 µs ramp still 2 mV to 4 mV. The same run then holds `A` at `VDD` and at 0 V and takes the DC current into `A`, the clamps' leakage. These figures and the DC sweeps of `rx_hysteresis` in `signoff/macro.toml` are two methods on the same extraction, and at ss and 125 °C they gave 0.321 V and 0.319 V of hysteresis in the CI run of commit b283128.

The receiver adds 7 ngspice runs to `make lib`. In one `make lib` of this change they took 90 s of single-thread time in all: two `A` to `Y` timing runs of 23 s to 26 s each, two leakage runs of 0.5 s and three receiver runs of 13 s to 14 s. `tests/test_receiver_figures.py` compares the tt figures with a DC sweep up and down and with an operating point on the CDL schematic. In its run on the extraction of this change the sweep gave 0.408 V and 0.784 V against 0.407 V and 0.785 V, and the operating point 2524 pA and −54.7 pA against 2502 pA and −48 pA into `A`.

## Library rows

`signoff/tapline.spec.toml` holds the library's own specification rows, which `signoff/tapline.toml` includes after the locked limits file. Their benches run on the extracted cells at tt and ss.

| Row | Figure | Limit |
| --- | --- | --- |
| `mux4_input_spread` | greatest minus least `D0` to `D3` to `Y` delay over their mean, rising and falling | at most 0.03 |
| `mux2_input_spread` | the same over `D0` and `D1` | at most 0.03 |
| `line_step_spread` | greatest over least `IN` to `OUT` step of a line of leaves over its eight codes, rising and falling | at most 1.10 |
| `line_step_least` | least step of the same line | above 0 |

The `selector` bench (`benches/selector.py`) first measures `tapline_dly_1` from `A` to `Y` at 60 ps and 4 fF, the unit stage. It then selects each data input of a multiplexer in turn and drives every data input with the same 60 ps edge, one unit stage apart in input order, as a line's taps arrive, with 4 fF on `Y`. The delay is taken from the selected input to `Y`.

The `line` bench (`benches/line.py`) chains eight `tapline_dly_1`, feeds taps 0 to 3 to one `tapline_mux4_1` and taps 4 to 7 to another, and joins their outputs in a `tapline_mux2_1`. Code k sets `S0`, `S1` and `S` to its bits 0, 1 and 2, and the bench runs one deck a code from a 60 ps edge on `IN`. Its loads are lumped Metal2 capacitance at 0.169 fF/µm, the value of the flow platform's RC table for ihp-sg13g2:

| Load | Length | Source |
| --- | --- | --- |
| hop, `Y` to the next `A` | two slice heights and the offset between the `Y` and `A` pins, 9.22 µm | the Tapline architecture, Slices and the macro: equal hops past a mux slice |
| every tap, `T` to a data input | two slice heights and half the `tapline_mux4_1` width, 25.80 µm | the same section; the tiler that fixes real tap lengths is not written yet, so every tap gets the same load |
| each 4:1 output to the 2:1 | ten slice heights, 37.80 µm | the same section: equal wires, two groups of five slices and a DCAP slice in the bringup stack |
| `OUT` | 4 fF | the library's nominal load |

Equal taps are a requirement on the tiler, not a given. With the leaves placed in the plan's slice order, the four tap wires of a group would be 8.5 µm to 39.4 µm long, and the same line would step with a spread of about 2.2 (Design review, Review of the drawn selector, R2).

The figures below come from `signoff run signoff/tapline.toml` in the CI run of commit 67513ba on a clean clone, rising / falling.

| Figure | tt | ss |
| --- | --- | --- |
| unit stage, `tapline_dly_1` `A` to `Y` (ps) | 75.7 / 78.7 | 107.7 / 112.1 |
| `tapline_mux4_1`, `D0` to `D3` to `Y` (ps) | 189.5 to 192.6 / 186.5 to 190.3 | 298.1 to 302.7 / 296.6 to 304.7 |
| `mux4_input_spread` | 0.016 / 0.020 | 0.015 / 0.027 |
| `tapline_mux2_1`, `D0` and `D1` to `Y` (ps) | 98.3 and 100.1 / 101.3 and 103.0 | 146.5 and 149.2 / 150.8 and 153.3 |
| `mux2_input_spread` | 0.018 / 0.016 | 0.018 / 0.017 |
| line steps (ps) | 73.9 to 77.6 / 68.8 to 77.0 | 118.5 to 125.0 / 110.3 to 125.9 |
| `line_step_spread` | 1.05 / 1.12, open | 1.06 / 1.14, open |
| `line_step_least` (ps) | 68.8 | 110.3 |

`line_step_spread` is open on the pending list. The 4:1 multiplexer meets its own row, but its `D3` still falls 3.8 ps later than `D0` at tt, and each step of the line carries the difference between the two inputs that it moves between, so the step from tap 2 to tap 3 is the longest and the next the shortest. Each `N` net crosses the cell on its own Metal1 level, and matching them closer would take length tuning that the stick router does not do. In that run the `selector` bench took 8.4 s and 7.8 s a corner and the `line` bench 56 s and 53 s (eight decks in series), on one core each.

The fault `mux4_single_stack` (`tests/faults/mux4_single_stack.patch`) describes and draws the output NAND4 as one full-width stack with `N0` next to `Y` again. The patched cell still routes and matches its schematic, and `mux4_input_spread` must fail on it. In the fault run of the same sign-off the row read 0.062 to 0.133 at tt and ss, and it failed as the entry requires.

`tests/test_selector.py` checks the benches' arithmetic and reading. It also compares the line's step at code 1 with one tt Liberty `A` to `Y` delay of `tapline_dly_1` at the hop load (the wire and the `A` pin) and the slew of `Y`, because tap 1 is one stage further than tap 0 and the two tap inverters differ only in their input slew. At the drawn hop rise and fall are too close to tell a swapped edge, so the test also runs a 180 µm hop, and its tolerance is 8%. In a run of the test on the extraction of commit 67513ba the step was 74.6 / 72.2 ps against 75.0 / 74.4 ps from the Liberty at the drawn hop, and 214.6 / 188.0 ps against 215.1 / 187.6 ps at the long hop.

## Routed block

The routed block shows that the leaves place and route as row cells in the kit's own flow, and that the select flip-flops time as a shift chain. Its netlist, `flow/tapline_block.v`, chains eight `tapline_dly_1` stages and feeds their tap outputs `T` to the data inputs of two `tapline_mux4_1`, whose outputs meet in a `tapline_mux2_1`. The selects come from a three-bit shift chain of `tapline_sdff_1`, clocked by `SCK` and fed from `SDI`. `tapline_tap_1` is placed as the tap and as the end cap of every row.

| Port | Direction | Connects to |
| --- | --- | --- |
| `IN` | input | `A` of `stage0` |
| `SCK` | input | `CK` of `bit0` to `bit2` |
| `SDI` | input | `D` of `bit0` |
| `LAST` | output | `Y` of `stage7` |
| `OUT` | output | `Y` of `mux2`, whose `D0` is `Y` of `mux0` (the taps of `stage0` to `stage3`) and `D1` is `Y` of `mux1` (the taps of `stage4` to `stage7`) |

| Register | `D` from | Drives |
| --- | --- | --- |
| `bit0` | `SDI` | `S0` of both multiplexers, `D` of `bit1` |
| `bit1` | `Q` of `bit0` | `S1` of both multiplexers, `D` of `bit2` |
| `bit2` | `Q` of `bit1` | `S` of `mux2` |

To load a tap code, send it most significant bit first on `SDI`, changing `SDI` on the falling edge of `SCK`. After exactly three rising edges, bit k of the code is in `bitk`. For code 6 (binary 110) you send 1, 1, 0, and `OUT` then follows the tap of `stage6`.

The netlist is generated. To write it for another length, give the stage count, 4 times a power of two. The first level has one `tapline_mux4_1` for every four stages, and each further level joins four outputs in a `tapline_mux4_1` or the last two in a `tapline_mux2_1`, on the next select bits, as the radar macro does with 32 stages (ten 4:1 and one 2:1). A block of n stages gets as many bits as it takes to number n taps. A count that the tree cannot reduce to one `OUT`, such as 12, is refused:

    flow/write_netlist.py 8 --output flow/tapline_block.v

`make block` (part of `make`) runs OpenROAD-flow-scripts from `FLOW_HOME` (default `/opt/orfs/flow`) on the kit's `ihp-sg13g2` platform with the configuration in `flow/`, and adds the library's LEF, tt Liberty and GDS from `build/`. Each run starts from an empty `build/block/`, and the final database, layout and extraction are `6_final.odb`, `6_final.gds` and `6_final.spef` in `build/block/results/ihp-sg13g2/tapline_block/base/`. Synthesis is skipped, and port buffering and repair after global routing are off. No clock tree is built: `flow/skip_clock_tree.tcl` runs before the clock tree step and sets `set_cts_config -skip_nets SCK`, and `SKIP_CTS_REPAIR_TIMING` keeps the flow from repairing hold with kit buffers afterwards. The block therefore holds only the netlist's cells, the taps and the kit's `sg13g2_fill_1` and `sg13g2_fill_2`.

| Item | Value |
| --- | --- |
| Die | 52.80 µm by 34.02 µm |
| Core | 47.04 µm by 26.46 µm, 7 rows of 98 sites |
| Tap distance | 20.16 µm (42 sites), half the tap pitch of the inner rows |
| Power | Metal1 rails, and `VDD` and `VSS` straps on Metal4 every 5.04 µm with pins at the top and bottom edges |
| Fill | `sg13g2_fill_1`, `sg13g2_fill_2` |
| Seed | `OR_SEED = 1` |

Every transistor must lie within 20 µm of a tie of its well (LU.a, LU.b). The tapcell command rounds its pitch down to whole tap widths, so 42 sites give the inner rows a tap every 84 sites and the outer rows one every 42. The odd rows then hold a 77-site gap between the left end cap and the tap, the only place for a `tapline_mux4_1` (76 sites). The tap draws its ptap 1.20 µm and its ntap 1.18 µm inside its edges, so the middle of a full 77-site gap is 19.68 µm from a ptap, and no gap may be wider than 78 sites. Two odd rows hold the multiplexers and the third a flip-flop, rows 2 and 4 hold the other flip-flops in their 42-site gaps, and the delay cells and the 2:1 fill the rest. Rows narrower than 98 sites push the odd rows' tap into the multiplexer's gap. If you add a wide cell, widen `CORE_AREA` and `DIE_AREA` or add rows, and keep every gap within 78 sites.

To check the block, run from the project's root:

    signoff run signoff/tapline.toml --only routed

The `routed` check reads the `[routed]` table of `signoff/tapline.toml`, confirms that the block holds every row cell as now drawn, and runs the kit's DRC and LVS on it.

### Shift chain timing

`flow/constraint.sdc` holds the block's constraints:

| Constraint | Value |
| --- | --- |
| `SCK` period | 20 ns |
| `SDI` input delay | 0.5 ns to 4.0 ns after the falling edge of `SCK` |
| `IN` to `LAST` and `OUT` | at most 2.0 ns |
| From the chain to any output | false path |
| Input transition, output load | 0.1 ns, 4 fF |

The period of 20 ns (50 MHz) is a usual ceiling for a serial configuration port, and the chain itself would run far faster. The input delay models a sender that changes `SDI` on the falling edge of `SCK`, as an SPI master in mode 0 does. The paths from the chain to the outputs are not timed, because the code is loaded while the delay line is idle and only its settled value reaches the taps.

`make block-timing` (part of `make test`) checks setup and hold of the chain on the routed block. `scripts/chain_slack.py` runs `flow/chain_timing.tcl` in `openroad`, which reads `6_final.odb`, annotates `6_final.spef` (the flow's OpenRCX extraction with the platform's `IHP_rcx_patterns.rules`) and finds the worst path into the `D` pin of every flip-flop at tt and ss. Each corner reads the project's Liberty and the kit's `sg13g2_stdcell` Liberty of the same corner, for the fill cells. The script prints the worst setup and hold slack at each corner and writes the openroad log to `build/block/chain_timing.log`.

| Result | Effect |
| --- | --- |
| negative setup slack | the target fails |
| negative hold slack | listed as a hold miss with its figure, and the target passes |
| a missing corner or section, a line that cannot be parsed, a missing end line | the target fails |
| a `D` pin without a check (for example, `tapline_sdff_1` missing from a Liberty file) | the target fails |
| a driver without parasitics, or any kit cell other than `sg13g2_fill_1` and `sg13g2_fill_2` | the target fails |

The one extraction serves both corners, because the platform's rules file holds one RC corner, so ss timing has no worst-case wiring.

The figures below come from `make test` in the CI run of commit 67513ba on a clean clone, on this machine's 8 cores (`NUM_CORES` follows `nproc`).

| Figure | Value |
| --- | --- |
| Instances | 123: 8 `tapline_dly_1`, 2 `tapline_mux4_1`, 1 `tapline_mux2_1`, 3 `tapline_sdff_1`, 23 `tapline_tap_1`, 74 `sg13g2_fill_2`, 12 `sg13g2_fill_1` |
| Routing | 0 violations after detailed routing |
| `block` stage | 171 s of wall time |
| Setup slack, tt and ss | 5.913 ns and 5.855 ns, both from `SDI` into `bit0` |
| Hold slack, tt and ss | 0.282 ns and 0.444 ns, both from `bit1` into `bit2` |
| `routed` check of `signoff run` | 12 s, DRC clean (LU.a and LU.b included) and LVS matched |

`tests/test_chain_slack.py` compares the reported slacks with a hand estimate from the Liberty and the constraints. The setup estimate is the period less the arrival of `SDI` (half a period plus the input delay) and less the greater setup of `D`, and it must lie within 50 ps. The hold estimate is the `CK` to `Q` delay of `bit1` into two `S1` pins and one `D` pin, less the hold of `bit2`, for the worse edge, and it must lie within 15%, because it leaves out the wire and the skew of `SCK`. In the run above the estimates were 5.913 ns and 5.855 ns for setup and 0.284 ns and 0.424 ns for hold, at tt and ss.

## Layout

| Folder | Holds |
| --- | --- |
| `cells/CELL/` | the schematic (`CELL.cdl`, never derived from the layout), the layout source and the pin description (`CELL.toml`) that the characteriser reads |
| `tech/`, `tapline/` | the lclayout technology, the rule reader, the shared row frame, the stick drawer and router, the characteriser and the Liberty reader and writer |
| `lef/` | committed LEF abstracts, rebuilt in CI |
| `lib/`, `verilog/`, `doc/datasheets/` | committed Liberty, Verilog models and datasheets, generated and rebuilt in CI |
| `signoff/` | the sign-off configurations of the library (`tapline.toml`) and of the receiver and macros (`macro.toml`), their limits, the library's own rows (`tapline.spec.toml`) and the open items |
| `benches/` | the selector and line benches of `signoff/tapline.toml`, and the receiver and crossing benches of `signoff/macro.toml` |
| `tests/` | unit tests, and `tests/faults/` with the deliberate test bugs that signoff plants |
| `studies/review/` | ngspice decks of the second design review |
| `studies/receiver/` | ngspice decks that sized the receiver's Schmitt trigger |
| `studies/aftermath/` | schematic runs of the crossing deck that try a diode from the receiver's gate node to `VDD` |
| `doc/` | the design review table |
