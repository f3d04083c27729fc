flip-flop power-up offset, by a source at I3's input during the supply ramp

* No mismatch, or one mismatch sample with a seed. The driver puts the models, temperature, seed,
* vdd and the cell in front, writes the ramp time in place of RAMP, the read time, 20 ns after it,
* in place of READ, the longest time step in place of TMAX, the breakpoint spacing in place of
* GRID, the cell's name in place of CELL and its ports in place of PORTS, and gives the cell a
* source of value {plant} in series with the input of I3 (as in puf_offset's check). A cell
* without PUF_B leaves puf_b on Vpuf alone. ngspice keeps a sample's mismatch across alterparam
* and reset, so the search runs on one sample.
* A trim current like puf_offset's cannot be used here: early in the ramp S and T are not
* driven, and 1 nA out of T charges them by volts.
* VDD ramps from 0 in RAMP, CLK and D low, PUF_B following VDD; T - S is read at READ.
.param plant=0
Vdd vdd 0 pwl(0 0 RAMP {vdd})
Vss vss 0 0
Vpuf puf_b 0 pwl(0 0 RAMP {vdd})
Vclk clk 0 0
* breakpoints every GRID from the end of the ramp to the read, so that the step stays fine there
* when TMAX is long; the node drives nothing
Vgrid grid 0 pulse(0 1 RAMP GRID GRID GRID {4 * GRID})
* d_high = 1 ramps D with VDD, so that MB stays low
Vd d 0 pwl(0 0 RAMP {vdd * d_high})
Xdut PORTS CELL
.param cload=3.5f load_on_qn=0 d_high=0
Cq q 0 {cload * (1 - load_on_qn)}
Cqn q_n 0 {cload * load_on_qn}

.control
set num_threads=1
setplot const
let response_free = 0
let response = 0

tran 10p READ 0 TMAX
let const.response_free = v(xdut.t)[length(time) - 1] gt v(xdut.s)[length(time) - 1]
setplot const

* a positive source at I3's input lowers T, so it flips a 1; doubling from 0.25 mV, then
* bisection to 0.005 mV
let sense = 1 - 2 * (response_free eq 0)
let inside = 0
let outside = 0.25m
let flipped = 0
while flipped eq 0
  let value = sense * outside
  alterparam plant = $&value
  reset
  tran 10p READ 0 TMAX
  let const.response = v(xdut.t)[length(time) - 1] gt v(xdut.s)[length(time) - 1]
  setplot const
  if response ne response_free
    let flipped = 1
  else
    let inside = outside
    let outside = 2 * outside
    if outside gt 512m
      let flipped = 2
    end
  end
end
if flipped eq 1
  while outside - inside gt 5u
    let middle = (inside + outside) / 2
    let value = sense * middle
    alterparam plant = $&value
    reset
    tran 10p READ 0 TMAX
    let const.response = v(xdut.t)[length(time) - 1] gt v(xdut.s)[length(time) - 1]
    setplot const
    if response ne response_free
      let outside = middle
    else
      let inside = middle
    end
  end
end

* signed: positive where the cell powers up to Q = 1 without the source
let offset_mv = 1e3 * sense * (inside + outside) / 2
print offset_mv response_free
.endc
.end
