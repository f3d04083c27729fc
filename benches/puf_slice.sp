jetsam_pufdff_1 PUF slice: power-up and PUF-mode response, agreement and settle time

* one mismatch sample a run; signoff supplies vdd, the models, temperature, seed and the cell

* Q carries the next bit's SI input as in the macro: 2.9 fF (the data input of the kit's
* sg13g2_mux2_1 stands in for our load mux) and 0.6 fF for about 3 um of wire. Q_N is open.
* load_on_qn = 1 moves the load to Q_N and leaves Q open, for the reverse case.
.param cload=3.5f load_on_qn=0

* supply ramp from 0 to VDD in ramp (90% at 0.9 ramp), CLK low, PUF_B following VDD; read
* 20 ns after the ramp. D stays low through the ramp, or with d_high = 1 rises with the supply
* and stays high until the ones are written. Every later event is given for the 10 ns ramp and
* moves by shift:
* ones written at 32 ns, PUF_B low 36 to 38 ns, released at 38.05 ns, read at 43.05 ns
* zeros written at 45 ns, PUF_B low 49 to 51 ns, released at 51.05 ns, read at 56.05 ns
* A ramp over 10 ns stops 0.45 ns after the power-up read: PUF mode is judged at the 10 ns ramp,
* where the supply has settled, so a slow-ramp run gives powerup and its settle time only.
.param ramp=10n d_high=0
.param shift={ramp - 10n}
.param tstop={ramp > 10n ? ramp + 20.45n : 56.5n + shift}
.param tmax={max(50p, ramp / 200)}
Vdd vdd 0 pwl(0 0 {0.9*ramp} {0.9*vdd} {ramp} {vdd})
Vss vss 0 0
* the release edges have a corner every 5 ps, so that the time step resolves E's turn-off;
* with 50 ps steps across it the settle time of the slowest samples moved by 0.2 ns
Vpuf puf_b 0 pwl(0 0 {0.9*ramp} {0.9*vdd} {ramp} {vdd} {36n+shift} {vdd} {36.05n+shift} 0 {38n+shift} 0
+ {38.005n+shift} {0.1*vdd} {38.010n+shift} {0.2*vdd} {38.015n+shift} {0.3*vdd} {38.020n+shift} {0.4*vdd} {38.025n+shift} {0.5*vdd}
+ {38.030n+shift} {0.6*vdd} {38.035n+shift} {0.7*vdd} {38.040n+shift} {0.8*vdd} {38.045n+shift} {0.9*vdd} {38.050n+shift} {1.0*vdd}
+ {49n+shift} {vdd} {49.05n+shift} 0 {51n+shift} 0
+ {51.005n+shift} {0.1*vdd} {51.010n+shift} {0.2*vdd} {51.015n+shift} {0.3*vdd} {51.020n+shift} {0.4*vdd} {51.025n+shift} {0.5*vdd}
+ {51.030n+shift} {0.6*vdd} {51.035n+shift} {0.7*vdd} {51.040n+shift} {0.8*vdd} {51.045n+shift} {0.9*vdd} {51.050n+shift} {1.0*vdd})
Vclk clk 0 pwl(0 0 {32n+shift} 0 {32.05n+shift} {vdd} {34n+shift} {vdd} {34.05n+shift} 0
+ {45n+shift} 0 {45.05n+shift} {vdd} {47n+shift} {vdd} {47.05n+shift} 0)
Vd d 0 pwl(0 0 {0.9*ramp} {0.9*vdd*d_high} {ramp} {vdd*d_high} {31n+shift} {vdd*d_high}
+ {31.05n+shift} {vdd} {44n+shift} {vdd} {44.05n+shift} 0)

Xdut d clk puf_b q q_n vdd vss jetsam_pufdff_1
Cq q 0 {cload * (1 - load_on_qn)}
Cqn q_n 0 {cload * load_on_qn}

* the stop time and the longest step keep full precision on the .tran card; written through
* .csparam and $& they would have six digits, and a 10 ms ramp would end before its read
.tran 10p {tstop} 0 {tmax}

* times for .control
.csparam ramp={ramp} d_high={d_high} evaluations={ramp > 10n ? 1 : 3}
.csparam start_powerup={0.9*ramp} read_powerup={ramp + 20n}
.csparam start_ones={38.05n + shift} read_ones={43.05n + shift}
.csparam start_zeros={51.05n + shift} read_zeros={56.05n + shift}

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

* time step: at most a 200th of the ramp, but not less than 50 ps, so that a ramp of up to 10 ns
* runs with 50 ps steps throughout. A slower ramp is stepped by the truncation-error control.
* Its default charge tolerance (1e-14 C) is more than any node of the cell holds (S and T about
* 4 fC), which would let the steps across the writes, the equalisation and the releases grow to
* the maximum, so it is brought down to 1e-19 C.
if ramp gt 10n
  option chgtol=1e-19
end
run

* evaluations: power-up, PUF mode after ones, PUF mode after zeros; a slow ramp has the first only
let start = vector(3)
let read = vector(3)
let start[0] = start_powerup
let start[1] = start_ones
let start[2] = start_zeros
let read[0] = read_powerup
let read[1] = read_ones
let read[2] = read_zeros

* every flag and response starts at 0, and only a read that the run reached sets them
let last = time[length(time) - 1]
let vsup = v(vdd)[length(time) - 1]
let threshold = 0.9 * vsup
let split = abs(v(xdut.s) - v(xdut.t))
let index = vector(length(time))
let made = vector(3) * 0
let settle = vector(3) * 0
let settled = vector(3) * 0
let response = vector(3) * 0

* Q and |S - T| are read at the read time, interpolated between the time points around it.
* The start is a breakpoint, but its time point and the start computed here can differ in the
* last bit, so a point within 1 fs of the start counts as the start.
* settle time: from the start to the last rise of |S - T| through 0.9 VDD before the read,
* interpolated between time points; an evaluation still below it at the read is unsettled
* and gets the whole window, which is beyond the 3 ns limit
let j = 0
while j lt evaluations
  if last gt read[j]
    let made[j] = 1
    let at_read = vecmax(index * (time le read[j]))
    let part = (read[j] - time[at_read]) / (time[at_read+1] - time[at_read])
    let q_read = v(q)[at_read] + part * (v(q)[at_read+1] - v(q)[at_read])
    let split_read = split[at_read] + part * (split[at_read+1] - split[at_read])
    let response[j] = q_read gt vsup / 2
    let settled[j] = split_read ge threshold
    let below = (time ge start[j] - 1f) * (time le read[j]) * (split lt threshold)
    if settled[j] eq 0
      let settle[j] = read[j] - start[j]
    else
      if vecmax(below) eq 0
        let settle[j] = 0
      else
        let k = vecmax(index * below)
        let crossing = time[k] + (threshold - split[k]) * (time[k+1] - time[k]) / (split[k+1] - split[k])
        let settle[j] = crossing - start[j]
      end
    end
  end
  let j = j + 1
end

* a response is printed only when its read was made and its evaluation had settled; agree and
* the settle time need every read of the run
if made[0] * settled[0] eq 1
  let powerup = response[0]
  print powerup
end
if evaluations eq 3
  if made[1] * settled[1] eq 1
    let pufmode = response[1]
    print pufmode
  end
  if made[1] * made[2] eq 1
    let agree = settled[1] * settled[2] * (response[1] eq response[2])
    print agree
  end
end
let reached = made[0] + made[1] + made[2]
if reached lt evaluations
  echo Error: the run ended at $&last s, after $&reached of its $&evaluations reads
  quit 1
end
let settle_ns = 1e9 * vecmax(settle)
print settle_ns
.endc
.end
