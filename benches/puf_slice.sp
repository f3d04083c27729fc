jetsam_pufdff_1 PUF slice: power-up and PUF-mode response, agreement and settle time

* one mismatch sample a run; signoff supplies vdd, the models, temperature, seed and the cell

* Q carries the next bit's SI input as in the macro: 2.9 fF (the data input of the kit's
* sg13g2_mux2_1 stands in for our load mux) and 0.6 fF for about 3 um of wire. Q_N is open.
* load_on_qn = 1 moves the load to Q_N and leaves Q open, for the reverse case.
.param cload=3.5f load_on_qn=0

* supply ramp 0 to 10 ns (90% at 9 ns), CLK and D low, PUF_B following VDD; read at 30 ns
* ones written at 32 ns, PUF_B low 36 to 38 ns, released at 38.05 ns, read at 43.05 ns
* zeros written at 45 ns, PUF_B low 49 to 51 ns, released at 51.05 ns, read at 56.05 ns
Vdd vdd 0 pwl(0 0 9n {0.9*vdd} 10n {vdd})
Vss vss 0 0
* the release edges have a corner every 5 ps, so that the time step resolves E's turn-off;
* with 50 ps steps across it the settle time of the slowest samples moved by 0.2 ns
Vpuf puf_b 0 pwl(0 0 9n {0.9*vdd} 10n {vdd} 36n {vdd} 36.05n 0 38n 0
+ 38.005n {0.1*vdd} 38.010n {0.2*vdd} 38.015n {0.3*vdd} 38.020n {0.4*vdd} 38.025n {0.5*vdd} 38.030n {0.6*vdd} 38.035n {0.7*vdd} 38.040n {0.8*vdd} 38.045n {0.9*vdd} 38.050n {1.0*vdd}
+ 49n {vdd} 49.05n 0 51n 0
+ 51.005n {0.1*vdd} 51.010n {0.2*vdd} 51.015n {0.3*vdd} 51.020n {0.4*vdd} 51.025n {0.5*vdd} 51.030n {0.6*vdd} 51.035n {0.7*vdd} 51.040n {0.8*vdd} 51.045n {0.9*vdd} 51.050n {1.0*vdd})
Vclk clk 0 pwl(0 0 32n 0 32.05n {vdd} 34n {vdd} 34.05n 0 45n 0 45.05n {vdd} 47n {vdd} 47.05n 0)
Vd d 0 pwl(0 0 31n 0 31.05n {vdd} 44n {vdd} 44.05n 0)

Xdut d clk puf_b q q_n vdd vss jetsam_pufdff_1
Cq q 0 {cload * (1 - load_on_qn)}
Cqn q_n 0 {cload * load_on_qn}

.control
set num_threads=1
tran 10p 56.5n 0 50p

* evaluations: power-up, PUF mode after ones, PUF mode after zeros
compose start values 9n 38.05n 51.05n
compose read values 30n 43.05n 56.05n

let vsup = v(vdd)[length(time) - 1]
let threshold = 0.9 * vsup
let split = abs(v(xdut.s) - v(xdut.t))
let index = vector(length(time))
let settle = vector(3)
let settled = vector(3)
let response = vector(3)

* settle time: from the start to the last rise of |S - T| through 0.9 VDD before the read,
* interpolated between time points; an evaluation still below it at the read is unsettled
* and gets the whole window, which is beyond the 3 ns limit
let j = 0
while j lt 3
  let at_read = vecmax(index * (time le read[j]))
  let response[j] = v(q)[at_read] gt vsup / 2
  let settled[j] = split[at_read] ge threshold
  let below = (time ge start[j]) * (time le read[j]) * (split lt threshold)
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
  let j = j + 1
end

* a response is printed only when its evaluation has settled
if settled[0] eq 1
  let powerup = response[0]
  print powerup
end
if settled[1] eq 1
  let pufmode = response[1]
  print pufmode
end
let agree = settled[1] * settled[2] * (response[1] eq response[2])
let settle_ns = 1e9 * vecmax(settle)
print agree settle_ns
.endc
.end
