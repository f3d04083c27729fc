jetsam_spinedrv_4 into the macro's spines: delay and 20-80% slew at each driver pin and farthest load pin

* models, corner, vdd and the cell's netlist come in front of this deck (study/spine_load/run.py)

* input pin capacitance, fF: CLK and PUF_B of jetsam_pufdff_1 (lib/jetsam_slow_1p08V_125C.lib,
* the larger of rise and fall) and LOAD of jetsam_scanmux_1 (the same file)
.param c_clk_pin=2.73708f c_puf_pin=1.85678f c_load_pin=3.80238f

* wires a um: the OpenROAD RC fit of the kit's libs.tech/librelane/config.tcl (LAYERS_RC, in kohm
* and pF a um); vias are left out
.param r_m3=1.54329 c_m3=0.182832f r_m4=0.631424 c_m4=0.166454f

* macro, um: bit rows of 3.78, 16 of them above the driver row, with a spine tap at each; 65 um
* of spine in all. Spines at the sites' centres across the 1.92 um channel (LOAD_A, CLK, PUF_B,
* LOAD_B). Flip-flops 22.56 wide with the channel on their right (column A) or, mirrored, on their
* left (column B); CLK and PUF_B pad centres from the flop's left edge (lef/jetsam_pufdff_1.lef).
* jetsam_scanmux_1 3.84 wide beyond the flop, its LOAD pin's centre 1.055 from its left edge
* (lef/jetsam_scanmux_1.lef).
.param row=3.78 rows=16 spine=65 channel=1.92 flop=22.56 mux=3.84 mux_pin=1.055
.param x_load_a=0.24 x_clk=0.72 x_puf=1.2 x_load_b=1.68
.param clk_pin=3.42 puf_pin=1.115
.param clk_stub_a={x_clk + flop - clk_pin} clk_stub_b={channel - x_clk + flop - clk_pin}
.param puf_stub_a={x_puf + flop - puf_pin} puf_stub_b={channel - x_puf + flop - puf_pin}
.param load_stub_a={x_load_a + flop + mux - mux_pin} load_stub_b={channel - x_load_b + flop + mux - mux_pin}
.param load_join={x_load_b - x_load_a}
.param spine_top={spine - rows * row}

* total loads, fF
.param load_clk={1e15 * (rows * (2 * c_clk_pin + c_m4 * (clk_stub_a + clk_stub_b)) + spine * c_m3)}
.param load_puf={1e15 * (rows * (2 * c_puf_pin + c_m4 * (puf_stub_a + puf_stub_b)) + spine * c_m3)}
.param load_load={1e15 * (rows * (2 * c_load_pin + c_m4 * (load_stub_a + load_stub_b)) + 2 * spine * c_m3 + load_join * c_m4)}

* one row of a spine: a pi of spine up to the row's tap, and a pi of Metal4 stub from the tap to
* each pin; the load pin's capacitance at the stub's end
.subckt spine_row below tap pin_a pin_b stub_a=1 stub_b=1 cpin=1f
Rs below tap {r_m3 * row}
Cs1 below 0 {c_m3 * row / 2}
Cs2 tap 0 {c_m3 * row / 2}
Ra tap pin_a {r_m4 * stub_a}
Ca1 tap 0 {c_m4 * stub_a / 2}
Ca2 pin_a 0 {c_m4 * stub_a / 2 + cpin}
Rb tap pin_b {r_m4 * stub_b}
Cb1 tap 0 {c_m4 * stub_b / 2}
Cb2 pin_b 0 {c_m4 * stub_b / 2 + cpin}
.ends

* a LOAD spine, with one stub a row to the muxes of its column
.subckt load_row below tap pin stub=1 cpin=1f
Rs below tap {r_m3 * row}
Cs1 below 0 {c_m3 * row / 2}
Cs2 tap 0 {c_m3 * row / 2}
Rp tap pin {r_m4 * stub}
Cp1 tap 0 {c_m4 * stub / 2}
Cp2 pin 0 {c_m4 * stub / 2 + cpin}
.ends

* each input rises at 1 ns and falls at 6 ns with the Liberty tables' second slew, 0.0966 ns
* from 20 to 80%
.param slew_in=0.0966n t_rise=1n t_fall=6n tstop=11n
.param ramp={slew_in / 0.6}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pwl(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)
Vpuf puf_b 0 pwl(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)
Vload load 0 pwl(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)

Xdut clk puf_b load clk_spine puf_spine load_spine vdd vss jetsam_spinedrv_4

* CLK spine
Xclk1 clk_spine clk1 clka1 clkb1 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk2 clk1 clk2 clka2 clkb2 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk3 clk2 clk3 clka3 clkb3 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk4 clk3 clk4 clka4 clkb4 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk5 clk4 clk5 clka5 clkb5 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk6 clk5 clk6 clka6 clkb6 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk7 clk6 clk7 clka7 clkb7 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk8 clk7 clk8 clka8 clkb8 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk9 clk8 clk9 clka9 clkb9 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk10 clk9 clk10 clka10 clkb10 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk11 clk10 clk11 clka11 clkb11 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk12 clk11 clk12 clka12 clkb12 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk13 clk12 clk13 clka13 clkb13 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk14 clk13 clk14 clka14 clkb14 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk15 clk14 clk15 clka15 clkb15 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xclk16 clk15 clk16 clka16 clkb16 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Cclk_top clk16 0 {c_m3 * spine_top}

* PUF_B spine
Xpuf1 puf_spine puf1 pufa1 pufb1 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf2 puf1 puf2 pufa2 pufb2 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf3 puf2 puf3 pufa3 pufb3 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf4 puf3 puf4 pufa4 pufb4 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf5 puf4 puf5 pufa5 pufb5 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf6 puf5 puf6 pufa6 pufb6 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf7 puf6 puf7 pufa7 pufb7 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf8 puf7 puf8 pufa8 pufb8 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf9 puf8 puf9 pufa9 pufb9 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf10 puf9 puf10 pufa10 pufb10 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf11 puf10 puf11 pufa11 pufb11 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf12 puf11 puf12 pufa12 pufb12 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf13 puf12 puf13 pufa13 pufb13 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf14 puf13 puf14 pufa14 pufb14 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf15 puf14 puf15 pufa15 pufb15 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Xpuf16 puf15 puf16 pufa16 pufb16 spine_row stub_a={puf_stub_a} stub_b={puf_stub_b} cpin={c_puf_pin}
Cpuf_top puf16 0 {c_m3 * spine_top}

* LOAD: the pin sits under LOAD_B, and the Metal4 join in the driver row reaches LOAD_A
Rjoin load_spine la0 {r_m4 * load_join}
Cjoin1 load_spine 0 {c_m4 * load_join / 2}
Cjoin2 la0 0 {c_m4 * load_join / 2}
Xla1 la0 la1 lpa1 load_row stub={load_stub_a} cpin={c_load_pin}
Xla2 la1 la2 lpa2 load_row stub={load_stub_a} cpin={c_load_pin}
Xla3 la2 la3 lpa3 load_row stub={load_stub_a} cpin={c_load_pin}
Xla4 la3 la4 lpa4 load_row stub={load_stub_a} cpin={c_load_pin}
Xla5 la4 la5 lpa5 load_row stub={load_stub_a} cpin={c_load_pin}
Xla6 la5 la6 lpa6 load_row stub={load_stub_a} cpin={c_load_pin}
Xla7 la6 la7 lpa7 load_row stub={load_stub_a} cpin={c_load_pin}
Xla8 la7 la8 lpa8 load_row stub={load_stub_a} cpin={c_load_pin}
Xla9 la8 la9 lpa9 load_row stub={load_stub_a} cpin={c_load_pin}
Xla10 la9 la10 lpa10 load_row stub={load_stub_a} cpin={c_load_pin}
Xla11 la10 la11 lpa11 load_row stub={load_stub_a} cpin={c_load_pin}
Xla12 la11 la12 lpa12 load_row stub={load_stub_a} cpin={c_load_pin}
Xla13 la12 la13 lpa13 load_row stub={load_stub_a} cpin={c_load_pin}
Xla14 la13 la14 lpa14 load_row stub={load_stub_a} cpin={c_load_pin}
Xla15 la14 la15 lpa15 load_row stub={load_stub_a} cpin={c_load_pin}
Xla16 la15 la16 lpa16 load_row stub={load_stub_a} cpin={c_load_pin}
Cla_top la16 0 {c_m3 * spine_top}
Xlb1 load_spine lb1 lpb1 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb2 lb1 lb2 lpb2 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb3 lb2 lb3 lpb3 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb4 lb3 lb4 lpb4 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb5 lb4 lb5 lpb5 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb6 lb5 lb6 lpb6 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb7 lb6 lb7 lpb7 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb8 lb7 lb8 lpb8 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb9 lb8 lb9 lpb9 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb10 lb9 lb10 lpb10 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb11 lb10 lb11 lpb11 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb12 lb11 lb12 lpb12 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb13 lb12 lb13 lpb13 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb14 lb13 lb14 lpb14 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb15 lb14 lb15 lpb15 load_row stub={load_stub_b} cpin={c_load_pin}
Xlb16 lb15 lb16 lpb16 load_row stub={load_stub_b} cpin={c_load_pin}
Clb_top lb16 0 {c_m3 * spine_top}

* the kit's sg13g2_buf_4 (its schematic netlist, without wiring) into a copy of the CLK spine
.include sg13g2_stdcell.spice
Xkit kit_spine clk vdd vss sg13g2_buf_4
Xkit1 kit_spine kit1 kita1 kitb1 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit2 kit1 kit2 kita2 kitb2 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit3 kit2 kit3 kita3 kitb3 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit4 kit3 kit4 kita4 kitb4 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit5 kit4 kit5 kita5 kitb5 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit6 kit5 kit6 kita6 kitb6 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit7 kit6 kit7 kita7 kitb7 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit8 kit7 kit8 kita8 kitb8 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit9 kit8 kit9 kita9 kitb9 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit10 kit9 kit10 kita10 kitb10 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit11 kit10 kit11 kita11 kitb11 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit12 kit11 kit12 kita12 kitb12 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit13 kit12 kit13 kita13 kitb13 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit14 kit13 kit14 kita14 kitb14 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit15 kit14 kit15 kita15 kitb15 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Xkit16 kit15 kit16 kita16 kitb16 spine_row stub_a={clk_stub_a} stub_b={clk_stub_b} cpin={c_clk_pin}
Ckit_top kit16 0 {c_m3 * spine_top}

.tran 1p {tstop}

.csparam half={vdd / 2} low={0.2 * vdd} high={0.8 * vdd}
.csparam load_clk={load_clk} load_puf={load_puf} load_load={load_load}
.csparam clk_stub_a={clk_stub_a} clk_stub_b={clk_stub_b} puf_stub_a={puf_stub_a} puf_stub_b={puf_stub_b}
.csparam load_stub_a={load_stub_a} load_stub_b={load_stub_b}

.control
set num_threads=1
run

* far pins: the top row's longer stub, and LOAD_A's for LOAD, past the join
let load_clk_ff = load_clk
let load_puf_ff = load_puf
let load_load_ff = load_load
print load_clk_ff load_puf_ff load_load_ff
print clk_stub_a clk_stub_b puf_stub_a puf_stub_b load_stub_a load_stub_b

* delay from the input's 50% to the node's, and the node's 20-80% slew, in s
meas tran clk_rise_pin_delay trig v(clk) val=$&half rise=1 targ v(clk_spine) val=$&half rise=1
meas tran clk_rise_pin_slew trig v(clk_spine) val=$&low rise=1 targ v(clk_spine) val=$&high rise=1
meas tran clk_fall_pin_delay trig v(clk) val=$&half fall=1 targ v(clk_spine) val=$&half fall=1
meas tran clk_fall_pin_slew trig v(clk_spine) val=$&high fall=1 targ v(clk_spine) val=$&low fall=1
meas tran clk_rise_far_delay trig v(clk) val=$&half rise=1 targ v(clkb16) val=$&half rise=1
meas tran clk_rise_far_slew trig v(clkb16) val=$&low rise=1 targ v(clkb16) val=$&high rise=1
meas tran clk_fall_far_delay trig v(clk) val=$&half fall=1 targ v(clkb16) val=$&half fall=1
meas tran clk_fall_far_slew trig v(clkb16) val=$&high fall=1 targ v(clkb16) val=$&low fall=1
meas tran puf_rise_pin_delay trig v(puf_b) val=$&half rise=1 targ v(puf_spine) val=$&half rise=1
meas tran puf_rise_pin_slew trig v(puf_spine) val=$&low rise=1 targ v(puf_spine) val=$&high rise=1
meas tran puf_fall_pin_delay trig v(puf_b) val=$&half fall=1 targ v(puf_spine) val=$&half fall=1
meas tran puf_fall_pin_slew trig v(puf_spine) val=$&high fall=1 targ v(puf_spine) val=$&low fall=1
meas tran puf_rise_far_delay trig v(puf_b) val=$&half rise=1 targ v(pufa16) val=$&half rise=1
meas tran puf_rise_far_slew trig v(pufa16) val=$&low rise=1 targ v(pufa16) val=$&high rise=1
meas tran puf_fall_far_delay trig v(puf_b) val=$&half fall=1 targ v(pufa16) val=$&half fall=1
meas tran puf_fall_far_slew trig v(pufa16) val=$&high fall=1 targ v(pufa16) val=$&low fall=1
meas tran load_rise_pin_delay trig v(load) val=$&half rise=1 targ v(load_spine) val=$&half rise=1
meas tran load_rise_pin_slew trig v(load_spine) val=$&low rise=1 targ v(load_spine) val=$&high rise=1
meas tran load_fall_pin_delay trig v(load) val=$&half fall=1 targ v(load_spine) val=$&half fall=1
meas tran load_fall_pin_slew trig v(load_spine) val=$&high fall=1 targ v(load_spine) val=$&low fall=1
meas tran load_rise_far_delay trig v(load) val=$&half rise=1 targ v(lpa16) val=$&half rise=1
meas tran load_rise_far_slew trig v(lpa16) val=$&low rise=1 targ v(lpa16) val=$&high rise=1
meas tran load_fall_far_delay trig v(load) val=$&half fall=1 targ v(lpa16) val=$&half fall=1
meas tran load_fall_far_slew trig v(lpa16) val=$&high fall=1 targ v(lpa16) val=$&low fall=1
meas tran kit_rise_pin_delay trig v(clk) val=$&half rise=1 targ v(kit_spine) val=$&half rise=1
meas tran kit_rise_pin_slew trig v(kit_spine) val=$&low rise=1 targ v(kit_spine) val=$&high rise=1
meas tran kit_fall_pin_delay trig v(clk) val=$&half fall=1 targ v(kit_spine) val=$&half fall=1
meas tran kit_fall_pin_slew trig v(kit_spine) val=$&high fall=1 targ v(kit_spine) val=$&low fall=1
meas tran kit_rise_far_delay trig v(clk) val=$&half rise=1 targ v(kitb16) val=$&half rise=1
meas tran kit_rise_far_slew trig v(kitb16) val=$&low rise=1 targ v(kitb16) val=$&high rise=1
meas tran kit_fall_far_delay trig v(clk) val=$&half fall=1 targ v(kitb16) val=$&half fall=1
meas tran kit_fall_far_slew trig v(kitb16) val=$&high fall=1 targ v(kitb16) val=$&low fall=1
print clk_rise_pin_delay clk_rise_pin_slew clk_fall_pin_delay clk_fall_pin_slew
print clk_rise_far_delay clk_rise_far_slew clk_fall_far_delay clk_fall_far_slew
print puf_rise_pin_delay puf_rise_pin_slew puf_fall_pin_delay puf_fall_pin_slew
print puf_rise_far_delay puf_rise_far_slew puf_fall_far_delay puf_fall_far_slew
print load_rise_pin_delay load_rise_pin_slew load_fall_pin_delay load_fall_pin_slew
print load_rise_far_delay load_rise_far_slew load_fall_far_delay load_fall_far_slew
print kit_rise_pin_delay kit_rise_pin_slew kit_fall_pin_delay kit_fall_pin_slew
print kit_rise_far_delay kit_rise_far_slew kit_fall_far_delay kit_fall_far_slew
.endc
.end
