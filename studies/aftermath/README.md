# Crossing aftermath study

Schematic runs of the crossing bench's deck (`tapline/crossing.py`) on `tapline_rx_1` at 2000 V of both polarities, both rises and both driver states, at tt, ss and ff. They ask whether a diode from the gate node to `VDD` keeps the receiver's thin oxides within 1.65 V after a negative stress with the driver input low.

In that case the receiver's protection current flows from `VSSQ` through the clamps, the series resistor and the driver's PMOS into the digital domain's 100 pF, and leaves it charged to about 2 V above `VSSD`. The bench's rail clamp is an ideal diode that conducts one way only, so nothing discharges it. Once `VSSD` returns towards `VSSQ`, the driver output and the receiver gate rise to that voltage while the quiet domain is unpowered.

Run `studies/aftermath/run.py [OUTPUT_FOLDER]` (default `build/studies/aftermath`) with the project's Python environment. It runs 72 single-threaded decks side by side and prints the worst thin oxide of each case, with the window that set it.

| Receiver | Schematic |
| --- | --- |
| `drawn` | `cells/tapline_rx_1/tapline_rx_1.cdl` |
| `diode_1u`, `diode_4u` | `receiver_diode.cdl`: the same with a PMOS of 1 µm or 4 µm from the gate node to `VDD`, its gate and drain on `VDD` |

Worst thin oxide at −2000 V with the driver input low, from the run of this study on the decks as committed (V, `MCLAMP` gate to drain in every case, set in the aftermath window):

| Corner | `drawn`, 2 ns | `drawn`, 10 ns | `diode_1u`, 2 ns | `diode_1u`, 10 ns | `diode_4u`, 2 ns | `diode_4u`, 10 ns |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.812 | 1.832 | 1.144 | 1.154 | 1.077 | 1.085 |
| ss | 1.686 | 1.705 | 1.080 | 1.090 | 1.005 | 1.013 |
| ff | 1.975 | 1.996 | 1.205 | 1.214 | 1.127 | 1.134 |

In every other case the diode changes nothing: the worst oxide is `MUP1` gate to bulk at +2000 V (1.475 V to 1.569 V, ss and 2 ns the highest) and 0.95 V or less at −2000 V with the driver input high, in the discharge window, with and without the diode. The diode's effect on the receiver's own benches (hysteresis, input current, ground steps) and on its layout was not run.
