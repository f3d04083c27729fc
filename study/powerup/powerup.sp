flip-flop power-up response and settle time of one mismatch sample

* The driver puts the models, temperature, seed, vdd and the cell in front, and writes the ramp
* time in place of RAMP, 90% of it in place of RAMP90, the read time, 20 ns after the ramp, in
* place of READ, the longest time step in place of TMAX and the breakpoint spacing in place of GRID.
* It names the cell (jetsam_pufdff_1 or jetsam_dff_1) in place of CELL and its ports, in the
* order of its .subckt card, in place of PORTS. A cell without PUF_B leaves puf_b on Vpuf alone.

* Q carries the next bit's SI input as in benches/puf_slice.sp: 2.9 fF (the data input of the
* kit's sg13g2_mux2_1) and 0.6 fF for about 3 um of wire. Q_N is open.
* load_on_qn = 1 moves the load to Q_N and leaves Q open, for the reverse case.
.param cload=3.5f load_on_qn=0 d_high=0

* supply ramp from 0 in RAMP with a corner at 90%, CLK and D low, PUF_B following VDD
Vdd vdd 0 pwl(0 0 RAMP90 {0.9*vdd} RAMP {vdd})
Vss vss 0 0
Vpuf puf_b 0 pwl(0 0 RAMP90 {0.9*vdd} RAMP {vdd})
Vclk clk 0 0
* breakpoints every GRID from the end of the ramp to the read, so that the step stays fine there
* when TMAX is long; the node drives nothing
Vgrid grid 0 pulse(0 1 RAMP GRID GRID GRID {4 * GRID})
* d_high = 1 ramps D with VDD, so that MB stays low
Vd d 0 pwl(0 0 RAMP {vdd * d_high})

Xdut PORTS CELL
Cq q 0 {cload * (1 - load_on_qn)}
Cqn q_n 0 {cload * load_on_qn}

.control
set num_threads=1
tran 10p READ 0 TMAX

let start = RAMP90
let read = READ
let vsup = v(vdd)[length(time) - 1]
let threshold = 0.9 * vsup
let split = abs(v(xdut.s) - v(xdut.t))
let index = vector(length(time))

* settle time: from VDD at 90% to the last rise of |S - T| through 0.9 VDD before the read,
* interpolated between time points; a sample still below it at the read is unsettled and gets
* the whole window
let at_read = vecmax(index * (time le read))
let response = v(q)[at_read] gt vsup / 2
let settled = split[at_read] ge threshold
let below = (time ge start) * (time le read) * (split lt threshold)
if settled eq 0
  let settle = read - start
else
  if vecmax(below) eq 0
    let settle = 0
  else
    let k = vecmax(index * below)
    let crossing = time[k] + (threshold - split[k]) * (time[k+1] - time[k]) / (split[k+1] - split[k])
    let settle = crossing - start
  end
end

* the response is printed only when the sample has settled
if settled eq 1
  let powerup = response
  print powerup
end
let settle_ns = 1e9 * settle
print settle_ns
.endc
.end
