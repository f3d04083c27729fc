* Stand-ins for the rest of jetsam_block's register in the tests of benches/puf_spine.sp: the and
* gate holds X at VSS, and each jetsam_dff_1 is its CLK pin's 2.83 fF. Put after the stand-in of
* jetsam_pufdff_1 (puf_slice_stub.sp).
.subckt sg13g2_and2_1 X A B VDD VSS
Vx X VSS 0
.ends
.subckt jetsam_dff_1 D CLK Q Q_N VDD VSS
Cclk CLK VSS 2.83f
Eq Q VSS D VSS 1
Eqn Q_N VSS D VSS -1
.ends
