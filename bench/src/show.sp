* doorpulse burst on the default codes
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../spice/doorpulse.spice

* one rising data edge
Vdata datas 0 pwl(0 0 0.5n 0 0.6n {vdd})

.option method=gear reltol=1e-4
.save v(rf) v(out) v(data) v(xdut.win)

.control
set num_threads=1
tran 2p 6n 0 5p
wrdata burst.txt v(rf)

let spectrum_in = v(rf)
set spectrum_from = 0.5e-9
set spectrum_to = 5.5e-9
*@ spectrum
let burst_load = v(rf)
let burst_data = v(data)
let burst_stress = v(out) - v(xdut.win)
set burst_from = 0.5e-9
set burst_to = 5.5e-9
*@ burst
echo peak_hz = $spectrum_peak_hz
echo bw10_hz = $spectrum_bw10_hz
echo spur_db = $spectrum_spur_db
echo vpp = $&vpp
echo t_half_ns = $&t_half_ns
echo vgd_max = $&vgd_max
.endc
.end
