jetsam_pufdff_1 systematic offset of the slave at release, by a trim current

* no mismatch; signoff supplies vdd, the models, temperature and the cell
* Itrim draws a current out of T and into S. In the linear region of the slave this is the
* Norton form of an offset of 2 Itrim / gm at an inverter's input, so the current that makes
* the response flip, over the slave's transconductance, is the input offset.

* ones written at 1 ns, PUF_B low 4 to 6 ns, released at 6.05 ns, read at 11.05 ns
Vdd vdd 0 {vdd}
Vss vss 0 0
* the release edge has a corner every 5 ps, so that the time step resolves E's turn-off
Vpuf puf_b 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 6n 0
+ 6.005n {0.1*vdd} 6.010n {0.2*vdd} 6.015n {0.3*vdd} 6.020n {0.4*vdd} 6.025n {0.5*vdd} 6.030n {0.6*vdd} 6.035n {0.7*vdd} 6.040n {0.8*vdd} 6.045n {0.9*vdd} 6.050n {1.0*vdd})
Vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
Vd d 0 {vdd}
Xdut d clk puf_b q q_n vdd vss jetsam_pufdff_1
Cq q 0 3.5f
Itrim xdut.t xdut.s dc 0

* transconductance: a second slave in hold (CLK low, PUF_B high, E off) with both storage
* nodes forced to the equalised level; one node is moved and the other's source current read
Xgm 0 0 vdd q_gm qn_gm vdd vss jetsam_pufdff_1
Vgm_s xgm.s 0 0
Vgm_t xgm.t 0 0

.control
set num_threads=1

* the search state lives in the const plot, because every analysis opens a plot of its own;
* ngspice assigns const.NAME only to a vector that exists, so every one is made here first
setplot const
let step = 1m
let level = 0
let response_free = 0
let i_s0 = 0
let i_t0 = 0
let gm3 = 0
let gm4 = 0
let response = 0

* equalised level, and the response without trim
tran 10p 11.1n 0 50p
let index = vector(length(time))
let equalised = vecmax(index * (time le 5.9n))
let read = vecmax(index * (time le 11.05n))
let const.level = (v(xdut.s)[equalised] + v(xdut.t)[equalised]) / 2
let const.response_free = v(xdut.t)[read] gt v(xdut.s)[read]
setplot const

* gm of I3 from T's source as S moves, of I4 from S's source as T moves
alter vgm_s dc = $&level
alter vgm_t dc = $&level
op
let const.i_s0 = i(vgm_s)
let const.i_t0 = i(vgm_t)
setplot const
alter vgm_s dc = $&level + $&step
op
let const.gm3 = abs(i(vgm_t) - const.i_t0) / const.step
setplot const
alter vgm_s dc = $&level
alter vgm_t dc = $&level + $&step
op
let const.gm4 = abs(i(vgm_s) - const.i_s0) / const.step
setplot const
let gm = (gm3 + gm4) / 2

* current that flips the response: out of T flips a 1, into T flips a 0; doubling from
* 0.25 mV, then bisection to 0.005 mV, all in input-offset terms (current = offset gm / 2)
let sense = 1 - 2 * (response_free eq 0)
let inside = 0
let outside = 0.25m
let flipped = 0
while flipped eq 0
  let current = sense * outside * gm / 2
  alter itrim dc = $&current
  tran 10p 11.1n 0 50p
  let index = vector(length(time))
  let read = vecmax(index * (time le 11.05n))
  let const.response = v(xdut.t)[read] gt v(xdut.s)[read]
  setplot const
  if response ne response_free
    let flipped = 1
  else
    let inside = outside
    let outside = 2 * outside
    if outside gt 64m
      let flipped = 2
    end
  end
end
if flipped eq 1
  while outside - inside gt 5u
    let middle = (inside + outside) / 2
    let current = sense * middle * gm / 2
    alter itrim dc = $&current
    tran 10p 11.1n 0 50p
    let index = vector(length(time))
    let read = vecmax(index * (time le 11.05n))
    let const.response = v(xdut.t)[read] gt v(xdut.s)[read]
    setplot const
    if response ne response_free
      let outside = middle
    else
      let inside = middle
    end
  end
end

* a search that finds no flip within 64 mV prints beyond that
let offset_mv = 1e3 * (inside + outside) / 2
let gm_us = 1e6 * gm
let gm_ratio = gm3 / gm4
let level_mv = 1e3 * level
print offset_mv gm_us gm_ratio level_mv
.endc
.end
