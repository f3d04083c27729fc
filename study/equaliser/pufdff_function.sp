jetsam_pufdff_1 flip-flop function check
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
wrdata waves.txt v(clk) v(d) v(q) v(q_n)
.endc
.end
