jetsam_pufdff_1 settle time by ngspice's own measure, second method for the equaliser study
.include sample.inc
.include jetsam_pufdff_1.sp

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* the stimulus of study/equaliser/puf_agree.sp
Vd d 0 pwl(0 {vdd} 12n {vdd} 12.05n 0)
Vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 13n 0 13.05n {vdd} 15n {vdd} 15.05n 0)
Vpuf puf_b 0 pwl(0 {vdd} {6n-pulse} {vdd} {6.05n-pulse} 0 6n 0 6.05n {vdd}
+ {18n-pulse} {vdd} {18.05n-pulse} 0 18n 0 18.05n {vdd})

Xdut d clk puf_b q q_n vdd vss jetsam_pufdff_1

.control
set num_threads=1
tran 5p 24n
* last crossing of 0.9 VDD between release and read, for either winner
let t_minus_s = v(xdut.t)-v(xdut.s)
let s_minus_t = v(xdut.s)-v(xdut.t)
meas tran t_up WHEN t_minus_s=1.08 CROSS=LAST FROM=6.025n TO=11.025n
meas tran s_up WHEN s_minus_t=1.08 CROSS=LAST FROM=6.025n TO=11.025n
echo "meas_done"
.endc
.end
