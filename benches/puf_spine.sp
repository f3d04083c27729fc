jetsam_pufdff_1 with PUF_B from jetsam_spinedrv_4: power-up response

* one mismatch sample a run; signoff supplies vdd, the models, temperature, seed and the cells

* jetsam_block's register at power-up: CLK and D low, PUF_B from the PUF_B buffer of
* jetsam_spinedrv_4, whose input is a level that follows VDD, and its CLK and LOAD inputs low.
* The buffer drives the flip-flop under test and the other seven bits' PUF_B pins, modelled
* by cspine: 7 x 1.93 fF (PUF_B of jetsam_pufdff_1 in lib/jetsam_typ_1p20V_25C.lib) and the
* 10.6 fF of wire that the routed jetsam_block gives puf_b_spine (6_final.spef of make block).
* Q carries the next bit's D pin, 6.94 fF in the same Liberty, and the routed q[0]'s 1.3 fF;
* Q_N is open.
.param cq=8.2f cspine=24.1f

* supply ramp from 0 to VDD in ramp (90% at 0.9 ramp); read 20 ns after the ramp
.param ramp=10n
.param tstop={ramp + 20.45n}
.param tmax={max(50p, ramp / 200)}
Vdd vdd 0 pwl(0 0 {0.9*ramp} {0.9*vdd} {ramp} {vdd})
Vss vss 0 0
Vpuf puf_b_in 0 pwl(0 0 {0.9*ramp} {0.9*vdd} {ramp} {vdd})
Vclk clk 0 0
Vd d 0 0
Vlow low 0 0
* a source that drives nothing puts a breakpoint every 0.5 ns from the end of the ramp to the
* read, so that the steps there stay short and a slave still near balance regenerates; with the
* steps of a slow ramp running on, a 10 ms ramp held one slow-corner sample 12.6 mV apart until
* the read
Vbrk brk 0 pulse(0 1 {ramp} 1p 1p 0.5n 1n)

Xspine low puf_b_in low clk_spine puf_b load_spine vdd vss jetsam_spinedrv_4
Xdut d clk puf_b q q_n vdd vss jetsam_pufdff_1
Cspine puf_b 0 {cspine}
Cq q 0 {cq}

* the stop time and the longest step keep full precision on the .tran card
.tran 10p {tstop} 0 {tmax}

.csparam ramp={ramp} read_powerup={ramp + 20n}

.control
set num_threads=1
if ramp le 0
  echo Error: the supply ramp is $&ramp s and must be longer than 0
  quit 1
end

* the default charge tolerance (1e-14 C) is more than S and T hold, so a slow ramp would be
* stepped coarsely across the decision; as in puf_slice it is brought down to 1e-19 C
if ramp gt 10n
  option chgtol=1e-19
end
run

* Q and |S - T| at the read, interpolated between the time points around it; the response
* is printed only when |S - T| has reached 0.9 VDD there, so an unsettled sample has no figure
let last = time[length(time) - 1]
if last le read_powerup
  echo Error: the run ended at $&last s, before the read at $&read_powerup s
  quit 1
end
let vsup = v(vdd)[length(time) - 1]
let split = abs(v(xdut.s) - v(xdut.t))
let index = vector(length(time))
let at_read = vecmax(index * (time le read_powerup))
let part = (read_powerup - time[at_read]) / (time[at_read+1] - time[at_read])
let q_read = v(q)[at_read] + part * (v(q)[at_read+1] - v(q)[at_read])
let split_read = split[at_read] + part * (split[at_read+1] - split[at_read])
if split_read ge 0.9 * vsup
  let powerup = q_read gt vsup / 2
  print powerup
end
.endc
.end
