jetsam_dff_1 baseline slice: power-up response and settle time

* one mismatch sample a run; signoff supplies vdd, the models, temperature, seed and the cell

* The power-up of benches/puf_slice.sp, for comparing the baseline with jetsam_pufdff_1: the same
* supply ramp, D, CLK, Q load, time step and read. The cell has no PUF_B, so there is no PUF mode
* and the run stops 0.45 ns after the power-up read at every ramp.

* Q carries the next bit's SI input as in the macro: 2.9 fF (the data input of the kit's
* sg13g2_mux2_1 stands in for our load mux) and 0.6 fF for about 3 um of wire. Q_N is open.
* load_on_qn = 1 moves the load to Q_N and leaves Q open, for the reverse case.
.param cload=3.5f load_on_qn=0

* supply ramp from 0 to VDD in ramp (90% at 0.9 ramp), CLK low; read 20 ns after the ramp.
* D stays low, or with d_high = 1 rises with the supply and stays high.
.param ramp=10n d_high=0
.param tstop={ramp + 20.45n}
.param tmax={max(50p, ramp / 200)}
Vdd vdd 0 pwl(0 0 {0.9*ramp} {0.9*vdd} {ramp} {vdd})
Vss vss 0 0
Vclk clk 0 0
Vd d 0 pwl(0 0 {0.9*ramp} {0.9*vdd*d_high} {ramp} {vdd*d_high})

Xdut d clk q q_n vdd vss jetsam_dff_1
Cq q 0 {cload * (1 - load_on_qn)}
Cqn q_n 0 {cload * load_on_qn}

* the stop time and the longest step keep full precision on the .tran card; written through
* .csparam and $& they would have six digits, and a 10 ms ramp would end before its read
.tran 10p {tstop} 0 {tmax}

* times for .control
.csparam ramp={ramp} d_high={d_high}
.csparam start={0.9*ramp} read={ramp + 20n}

.control
set num_threads=1
if ramp le 0
  echo Error: the supply ramp is $&ramp s and must be longer than 0
  quit 1
end
if (d_high ne 0) & (d_high ne 1)
  echo Error: d_high is $&d_high and must be 0 or 1
  quit 1
end

* time step as in puf_slice.sp: at most a 200th of the ramp, but not less than 50 ps. A slower
* ramp is stepped by the truncation-error control, with the charge tolerance brought down from
* 1e-14 C, more than S or T holds, to 1e-19 C.
if ramp gt 10n
  option chgtol=1e-19
end
run

let last = time[length(time) - 1]
if last le read
  echo Error: the run ended at $&last s, before the read at $&read s
  quit 1
end
let vsup = v(vdd)[length(time) - 1]
let threshold = 0.9 * vsup
let split = abs(v(xdut.s) - v(xdut.t))
let index = vector(length(time))

* Q and |S - T| are read at the read time, interpolated between the time points around it.
* A point within 1 fs of the start counts as the start, because the breakpoint's time point and
* the start computed here can differ in the last bit.
* settle time: from the start to the last rise of |S - T| through 0.9 VDD before the read,
* interpolated between time points; a sample still below it at the read is unsettled and gets
* the whole window
let at_read = vecmax(index * (time le read))
let part = (read - time[at_read]) / (time[at_read+1] - time[at_read])
let q_read = v(q)[at_read] + part * (v(q)[at_read+1] - v(q)[at_read])
let split_read = split[at_read] + part * (split[at_read+1] - split[at_read])
let response = q_read gt vsup / 2
let settled = split_read ge threshold
let below = (time ge start - 1f) * (time le read) * (split lt threshold)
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
