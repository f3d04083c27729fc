* jetsam_scanmux_1: load mux in front of each flip-flop, Y = LOAD ? PD : SI, as two clocked
* inverters into M and an output inverter

.SUBCKT jetsam_scanmux_1 SI PD LOAD Y VDD VSS
*.PININFO SI:I PD:I LOAD:I Y:O VDD:B VSS:B
* select inverter
MNLI LOADB LOAD VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPLI LOADB LOAD VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* PD onto M while LOAD is high
MNPD XP PD VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNLP M LOAD XP VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPPD YP PD VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPLP M LOADB YP VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* SI onto M while LOAD is low
MNSI XS SI VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNLS M LOADB XS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPSI YS SI VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPLS M LOAD YS VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* output inverter
MNY Y M VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPY Y M VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
.ENDS
