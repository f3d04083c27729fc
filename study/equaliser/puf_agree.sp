jetsam_pufdff_1 equaliser agreement bench
.include sample.inc
.include jetsam_pufdff_1.sp

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* write ones, pulse, read at 11.025n, then write zeros, pulse, read at 23.025n
* the PUF_B pulse ends at a fixed time and may be up to 2.9n long
Vd d 0 pwl(0 {vdd} 12n {vdd} 12.05n 0)
Vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 13n 0 13.05n {vdd} 15n {vdd} 15.05n 0)
Vpuf puf_b 0 pwl(0 {vdd} {6n-pulse} {vdd} {6.05n-pulse} 0 6n 0 6.05n {vdd}
+ {18n-pulse} {vdd} {18.05n-pulse} 0 18n 0 18.05n {vdd})

Xdut d clk puf_b q q_n vdd vss jetsam_pufdff_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 24n
wrdata waves.txt v(xdut.s) v(xdut.t) v(q) v(q_n) v(xdut.eq)
.endc
.end
