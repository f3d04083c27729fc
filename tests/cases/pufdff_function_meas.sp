jetsam_pufdff_1 clock to Q by ngspice's own measure, second method for the equaliser study
.include sample.inc
.include jetsam_pufdff_1.sp

* supplies and stimulus
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
Vpuf puf_b 0 {vdd}
Vd d 0 pwl(0n {vdd} 2.5n {vdd} 2.55n 0 6.5n 0 6.55n {vdd} 10.5n {vdd} 10.55n 0 13n 0 13.05n {vdd}
+ 14.5n {vdd} 14.55n 0 18.5n 0 18.55n {vdd} 21n {vdd} 21.05n 0 22.5n 0 22.55n {vdd})
Xdut d clk puf_b q q_n vdd vss jetsam_pufdff_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 26n
* the edge at 6 ns, where Q falls
meas tran clk_to_q TRIG v(clk) VAL=0.6 RISE=2 TARG v(q) VAL=0.6 FALL=1
echo "meas_done"
.endc
.end
