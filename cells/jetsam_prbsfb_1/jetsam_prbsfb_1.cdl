* jetsam_prbsfb_1: PRBS feedback of bit 0, Y = PRBS ? (A ^ B) : SIN, as an XOR (NOR and AOI21)
* and the load mux's clocked inverters and output inverter

.SUBCKT jetsam_prbsfb_1 A B SIN PRBS Y VDD VSS
*.PININFO A:I B:I SIN:I PRBS:I Y:O VDD:B VSS:B
* NOR: N1 = !(A + B)
MNNA N1 A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNNB N1 B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPNA P1 A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPNB N1 B P1 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* AOI21: X = !(A B + N1) = A ^ B
MNXA X A XN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNXB XN B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNXN X N1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPXA Q A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPXB Q B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPXN X N1 Q VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* select inverter
MNLI PRBSB PRBS VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPLI PRBSB PRBS VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* X onto M while PRBS is high
MNPD XP X VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNLP M PRBS XP VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPPD YP X VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPLP M PRBSB YP VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* SIN onto M while PRBS is low
MNSI XS SIN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNLS M PRBSB XS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPSI YS SIN VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPLS M PRBS YS VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* output inverter
MNY Y M VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPY Y M VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
.ENDS
