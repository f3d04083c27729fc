* jetsam_tapcap, hand-written schematic netlist

.SUBCKT jetsam_tapcap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
