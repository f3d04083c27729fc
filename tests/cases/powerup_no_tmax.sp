powerup deck with the ramp and read time but no longest step
Vdd vdd 0 pwl(0 0 RAMP {vdd})
.control
tran 10p READ 0 50p
.endc
.end
