jetsam_pufdff_1 with PUF_B from jetsam_spinedrv_4: power-up response

* one mismatch sample a run; signoff supplies vdd, the models, temperature, seed and the cells

* jetsam_block's register at power-up: D low, CLK from an sg13g2_and2_1 with both inputs low,
* as u_clock_and drives reg_clk in the RTL, and PUF_B from the PUF_B buffer of
* jetsam_spinedrv_4, whose input is a level that follows VDD, and its CLK and LOAD inputs low.
* The and gate carries the register's sixteen CLK pins as cells, not as capacitors: while VDD
* ramps, each pin's clock inverter couples it to VDD, and the pins lift CLK while the gate's
* output NMOS is below threshold. The other seven jetsam_pufdff_1 are one instance of m=7 and
* the eight jetsam_dff_1 one of m=8, with D low. Their PUF_B pins share the buffer with the
* flip-flop under test, and cspine adds the 10.6 fF of wire that the routed jetsam_block gives
* puf_b_spine (6_final.spef of make block). reg_clk has no wire here: the routed block drives it
* through a clock tree.
* Q carries the next bit's D pin, 6.94 fF (lib/jetsam_typ_1p20V_25C.lib), and the routed q[0]'s
* 1.3 fF; Q_N is open.
.param cq=8.2f cspine=10.6f

* supply ramp from 0 to VDD in ramp (90% at 0.9 ramp); read 20 ns after the ramp
.param ramp=10n
.param tstop={ramp + 20.45n}
.param tmax={max(50p, ramp / 200)}
Vdd vdd 0 pwl(0 0 {0.9*ramp} {0.9*vdd} {ramp} {vdd})
Vss vss 0 0
Vpuf puf_b_in 0 pwl(0 0 {0.9*ramp} {0.9*vdd} {ramp} {vdd})
Vd d 0 0
Vlow low 0 0
* a source that drives nothing puts a breakpoint every 0.5 ns from the end of the ramp to the
* read, so that the steps there stay short and a slave still near balance regenerates; with the
* steps of a slow ramp running on, a 10 ms ramp held one slow-corner sample 12.6 mV apart until
* the read
Vbrk brk 0 pulse(0 1 {ramp} 1p 1p 0.5n 1n)

* sg13g2_and2_1 ports: X A B VDD VSS
Xand clk low low vdd vss sg13g2_and2_1
Xspine low puf_b_in low clk_spine puf_b load_spine vdd vss jetsam_spinedrv_4
Xdut d clk puf_b q q_n vdd vss jetsam_pufdff_1
Xreg d clk puf_b q_reg q_n_reg vdd vss jetsam_pufdff_1 m=7
Xtwin d clk q_twin q_n_twin vdd vss jetsam_dff_1 m=8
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
* the picoampere currents that lift CLK during the ramp are below the default current tolerance
* (1e-12 A); with it one of 1,800 samples at a 1 us ramp stopped on a time step too small at clk
option abstol=1e-14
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
