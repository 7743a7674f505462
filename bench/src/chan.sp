* doorpulse @name@, code search and burst figures
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../spice/doorpulse.spice

* one rising data edge
Vdata datas 0 pwl(0 0 0.5n 0 0.6n {vdd})

.option method=gear reltol=1e-4
.save v(rf) v(out) v(data) v(xdut.win)

.control
set num_threads=1
let target = @target@
*@ search

* report the best run
if $spectrum_good = 0
  echo @name@ figures missing: the best code gave no spectrum
else
  let error_mhz = abs($spectrum_peak_hz - target) / 1e6
  let bw10_mhz = $spectrum_bw10_hz / 1e6
  let spur_db = $spectrum_spur_db
  let burst_load = v(rf)
  let burst_data = v(data)
  let burst_stress = v(out) - v(xdut.win)
  set burst_from = 0.5e-9
  set burst_to = 5.5e-9
*@ burst
  echo error_mhz = $&error_mhz
  echo bw10_mhz = $&bw10_mhz
  echo vpp = $&vpp
  echo t_half_ns = $&t_half_ns
  echo vgd_max = $&vgd_max
  echo spur_db = $&spur_db
end
.endc
.end
