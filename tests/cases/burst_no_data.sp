* burst figures with the data waveform missing
* expect failure
B1 load 0 v = (time >= 1n && time <= 3n) ? 0.3*sin(2*pi*4e9*(time-1n) + pi/4) : 0
R1 load 0 1k
.control
tran 1p 5n 0 1p
let burst_load = v(load)
let burst_stress = v(load)
let burst_drain = v(load)
let burst_supply = v(load)
set burst_from = 0.5e-9
set burst_to = 5e-9
*@ burst
echo t_half_ns = $&t_half_ns
.endc
.end
