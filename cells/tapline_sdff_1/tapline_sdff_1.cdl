* tapline_sdff_1 master-slave select flip-flop

.SUBCKT tapline_sdff_1 CK D Q VDD VSS
*.PININFO CK:I D:I Q:O VDD:B VSS:B
* clock inverters: CKB low and CKI high while CK is high
MNCB CKB CK VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPCB CKB CK VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MNCI CKI CKB VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPCI CKI CKB VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
* data inverter
MND DB D VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPD DB D VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
* master: input gate open while CK is low, feedback gate closed while CK is high
MNMI M1 CKB DB VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPMI M1 CKI DB VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MNMF M1 CKI MF VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPMF M1 CKB MF VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MNM2 M2 M1 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPM2 M2 M1 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MNMB MF M2 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPMB MF M2 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
* slave: input gate open while CK is high, feedback gate closed while CK is low
MNSI S1 CKI M2 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPSI S1 CKB M2 VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MNSF S1 CKB SF VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPSF S1 CKI SF VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MNS2 S2 S1 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPS2 S2 S1 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MNSB SF S2 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPSB SF S2 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
* output inverter in two fingers, apart from the slave loop
MNQA Q S2 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNQB Q S2 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPQA Q S2 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MPQB Q S2 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
.ENDS
