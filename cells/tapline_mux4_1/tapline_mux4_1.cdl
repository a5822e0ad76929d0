* tapline_mux4_1 NAND-based 4:1 multiplexer

.SUBCKT tapline_mux4_1 D0 D1 D2 D3 S0 S1 VDD VSS Y
*.PININFO D0:I D1:I D2:I D3:I S0:I S1:I Y:O VDD:B VSS:B
* select inverters
MNS0L S0BL S0 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPS0L S0BL S0 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MNS0RA S0BR S0 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNS0RB S0BR S0 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPS0RA S0BR S0 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MPS0RB S0BR S0 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MNS1A S1B S1 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNS1B S1B S1 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPS1A S1B S1 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MPS1B S1B S1 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
* D0 when S1 S0 = 00; in every NAND3 the data transistor sits next to the output
MN0D N0 D0 N0A VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN0L N0A S0BL N0B VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN0H N0B S1B VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP0D N0 D0 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP0L N0 S0BL VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP0H N0 S1B VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
* D1 when S1 S0 = 01
MN1D N1 D1 N1A VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN1L N1A S0 N1B VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN1H N1B S1B VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP1D N1 D1 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP1L N1 S0 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP1H N1 S1B VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
* D2 when S1 S0 = 10
MN2D N2 D2 N2A VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN2L N2A S0BR N2B VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN2H N2B S1 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP2D N2 D2 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP2L N2 S0BR VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP2H N2 S1 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
* D3 when S1 S0 = 11
MN3D N3 D3 N3A VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN3L N3A S0 N3B VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN3H N3B S1 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP3D N3 D3 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP3L N3 S0 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP3H N3 S1 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
* output NAND4: four NMOS stacks of 0.30 um, each input once at every stack position
* from Y, stack A: N3 N1 N0 N2; B: N1 N0 N2 N3; C: N2 N3 N1 N0; D: N0 N2 N3 N1
MNYA0 Y N3 NYA1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYA1 NYA1 N1 NYA2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYA2 NYA2 N0 NYA3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYA3 NYA3 N2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYB0 Y N1 NYB1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYB1 NYB1 N0 NYB2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYB2 NYB2 N2 NYB3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYB3 NYB3 N3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYC0 Y N2 NYC1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYC1 NYC1 N3 NYC2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYC2 NYC2 N1 NYC3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYC3 NYC3 N0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYD0 Y N0 NYD1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYD1 NYD1 N2 NYD2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYD2 NYD2 N3 NYD3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNYD3 NYD3 N1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPY0 Y N0 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MPY1 Y N1 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MPY2 Y N2 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MPY3 Y N3 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
.ENDS
