* tapline_mux2_1 NAND-based 2:1 multiplexer

.SUBCKT tapline_mux2_1 D0 D1 S VDD VSS Y
*.PININFO D0:I D1:I S:I Y:O VDD:B VSS:B
* select inverter
MNS SB S VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPS SB S VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
* D0 when S = 0; in each NAND2 the data transistor sits next to the output
MN0D N0 D0 N0A VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN0S N0A SB VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP0D N0 D0 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP0S N0 SB VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
* D1 when S = 1
MN1D N1 D1 N1A VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN1S N1A S VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP1D N1 D1 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP1S N1 S VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
* output NAND2: two NMOS stacks of half width in opposite order
MNYA0 Y N0 NYA1 VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MNYA1 NYA1 N1 VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MNYB0 Y N1 NYB1 VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MNYB1 NYB1 N0 VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MPY0 Y N0 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MPY1 Y N1 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
.ENDS
