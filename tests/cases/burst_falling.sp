* burst figures after a falling data edge
* expect vpp 0.5999 0.005
* expect t_half_ns 0.5958 0.01
* expect vds_max 1.4 0.005
* expect vdd_min 1.12 0.002
* expect vgd_max 0.6 0.005
Vdata data 0 pwl(0 1.2 0.5n 1.2 0.6n 0)
B1 load 0 v = (time >= 1n && time <= 3n) ? 0.3*(1 - exp(-(time-1n)/0.2n))*sin(2*pi*4e9*(time-1n) + pi/4) : 0
B2 stress 0 v = (time >= 1n && time <= 3n) ? 0.5*sin(2*pi*4e9*(time-1n)) + 0.1 : -0.9
B3 drain 0 v = (time >= 1n && time <= 3n) ? 0.5*sin(2*pi*4e9*(time-1n)) + 0.9 : 0.2
B4 supply 0 v = (time >= 1.5n && time <= 2n) ? 1.12 : 1.2
R1 load 0 1k
R2 stress 0 1k
R3 drain 0 1k
R4 supply 0 1k
.control
tran 1p 5n 0 1p
let burst_load = v(load)
let burst_data = v(data)
let burst_stress = v(stress)
let burst_drain = v(drain)
let burst_supply = v(supply)
set burst_from = 0.5e-9
set burst_to = 5e-9
*@ burst
echo vpp = $&vpp
echo t_half_ns = $&t_half_ns
echo vgd_max = $&vgd_max
echo vds_max = $&vds_max
echo vdd_min = $&vdd_min
.endc
.end
