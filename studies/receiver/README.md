# Receiver first-stage study

Schematic decks that sized the Schmitt trigger of `tapline_rx_1`. The trigger must give at least 0.25 V of hysteresis at tt, ss and ff, each at −40 °C and 125 °C, and at ss its lower threshold must be at least 0.3 V and its upper at most 0.78 V, so that both stay 0.1 V inside the input swing with 0.2 V of ground offset of either sign.

Run `./run.sh [OUTPUT_FOLDER]` (default `build/studies/receiver`). It starts one single-threaded ngspice per corner and temperature and prints, for each trigger, the thresholds and the hysteresis from a 100 ns triangle on the gate node and from DC sweeps up and down, in volts.

| Trigger (`trigger.inc`) | Circuit |
| --- | --- |
| `trigger_six` | the six-transistor Schmitt trigger of `tapline_rx_1`: stacks of 0.8 µm and 1 µm NMOS and 0.8 µm and 2.8 µm PMOS, feedback NMOS of 1 µm to `VDD` and feedback PMOS of 1.6 µm to `VSS` |
| `trigger_switched` | a six-transistor trigger with a switched pull-up and pull-down added, sized first on 100 ns triangles |

Results of the run of this study on the decks as committed (V, lower / upper, hysteresis):

| Corner | `trigger_six`, DC | `trigger_six`, triangle | `trigger_switched`, DC | `trigger_switched`, triangle |
| --- | --- | --- | --- | --- |
| tt, 25 °C | 0.407 / 0.785, 0.377 | 0.369 / 0.813, 0.443 | 0.476 / 0.747, 0.271 | 0.456 / 0.759, 0.303 |
| tt, −40 °C | 0.400 / 0.789, 0.389 | 0.337 / 0.834, 0.497 | 0.467 / 0.753, 0.285 | 0.442 / 0.768, 0.326 |
| tt, 125 °C | 0.420 / 0.774, 0.354 | 0.400 / 0.793, 0.393 | 0.485 / 0.743, 0.258 | 0.468 / 0.753, 0.285 |
| ss, −40 °C | 0.369 / 0.709, 0.340 | 0.230 / 0.824, 0.594 | 0.406 / 0.686, 0.280 | 0.335 / 0.741, 0.406 |
| ss, 125 °C | 0.383 / 0.702, 0.319 | 0.337 / 0.740, 0.403 | 0.431 / 0.675, 0.244 | 0.402 / 0.691, 0.288 |
| ff, −40 °C | 0.436 / 0.864, 0.428 | 0.415 / 0.880, 0.465 | 0.526 / 0.820, 0.294 | 0.513 / 0.828, 0.315 |
| ff, 125 °C | 0.464 / 0.843, 0.378 | 0.452 / 0.855, 0.403 | 0.528 / 0.820, 0.292 | 0.515 / 0.828, 0.313 |

The triangle overstates the hysteresis, by up to 0.25 V at ss and −40 °C. Near each threshold the trigger's loop gain passes one while its devices are in weak inversion, so it switches slowly. In a schematic run of the whole receiver at ss and −40 °C, a step to 5 mV past the DC upper threshold took 1.3 µs to switch `Y`, and 10 mV past it 0.8 µs. Sized on triangles, a plain six-transistor trigger could not meet the ss window and 0.25 V at ff and 125 °C together (a random search of 300 sizings came to within 1 mV of the limits), which is why the switched variant was tried. The random and local searches, on both triggers and by both methods, were scratch scripts around these decks and are not kept; only the two chosen sizings are committed. Sized on DC sweeps, the plain trigger meets every limit by about 0.07 V: 0.319 V of hysteresis at ss and 125 °C, and thresholds of 0.369 V and 0.709 V at ss and −40 °C. `tapline_rx_1` therefore uses `trigger_six`, and its bench `rx_hysteresis` takes the thresholds from DC sweeps.
