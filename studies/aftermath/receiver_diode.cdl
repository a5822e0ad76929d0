* tapline_rx_1 with a diode to VDD on the gate node, for the aftermath study only
* The PMOS has its gate and drain on VDD and its source on GATE, so it conducts only while the gate node
* lies above VDD, as after a negative stress that leaves the digital domain charged.

.SUBCKT tapline_rx_1 A Y VDD VSS VSSD
*.PININFO A:I Y:O VDD:B VSS:B VSSD:I
XRSERIES A GATE VSS rppd w=1u l=6.6u m=1 b=0
MCLAMP GATE CLAMP_GATE VSS VSS sg13_lv_nmos m=1 w=40u l=130.00n ng=8
XRSENSE VSSD CLAMP_GATE VSS rhigh w=0.5u l=6.08u m=1 b=0
XRLOW CLAMP_GATE VSS VSS rhigh w=0.5u l=6.08u m=1 b=0
MUP1 CLAMP_GATE CLAMP_GATE UP_MID VSS sg13_lv_nmos m=1 w=4u l=130.00n ng=2
MUP2 UP_MID UP_MID VSS VSS sg13_lv_nmos m=1 w=4u l=130.00n ng=2
MDOWN1 VSS VSS DOWN_MID VSS sg13_lv_nmos m=1 w=4u l=130.00n ng=2
MDOWN2 DOWN_MID DOWN_MID CLAMP_GATE VSS sg13_lv_nmos m=1 w=4u l=130.00n ng=2
MREVERSE GATE REVERSE_GATE VSS VSS sg13_lv_nmos m=1 w=20u l=130.00n ng=4
XRREVERSE REVERSE_GATE VSS VSS rhigh w=0.5u l=6.08u m=1 b=0
MDIODE VDD VDD GATE VDD sg13_lv_pmos m=1 w={diode_width} l=130.00n ng=1
MN1 STACK_N GATE VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN1B MID GATE STACK_N VSS sg13_lv_nmos m=1 w=1u l=130.00n ng=1
MN3 VDD MID STACK_N VSS sg13_lv_nmos m=1 w=1u l=130.00n ng=1
MP1 STACK_P GATE VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP1B MID GATE STACK_P VDD sg13_lv_pmos m=1 w=2.8u l=130.00n ng=4
MP3 VSS MID STACK_P VDD sg13_lv_pmos m=1 w=1.6u l=130.00n ng=2
MNO Y MID VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPO Y MID VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
