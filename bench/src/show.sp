* doorpulse burst on the code searched for @target@ Hz
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../spice/doorpulse.spice

* one rising data edge
Vdata datas 0 pwl(0 0 0.5n 0 0.6n {vdd})

.option method=gear reltol=1e-4
.save v(rf) v(out) v(vdd) v(data) v(xdut.win) v(xdut.xdriver.x) v(xdut.ph1)

.control
set num_threads=1
let target = @target@
set search_ring = xdut.ph1
*@ search
echo code_c = $&code_c
echo code_f = $&code_f

* write and measure the best code's burst
wrdata burst.txt v(rf)
if $spectrum_good = 0
  echo show figures missing: the best code gave no spectrum
else
  let burst_load = v(rf)
  let burst_data = v(data)
  let burst_stress = v(out) - v(xdut.win)
  let burst_drain = v(out) - v(xdut.xdriver.x)
  let burst_supply = v(vdd)
  set burst_from = 0.5e-9
  set burst_to = 5.5e-9
*@ burst
  echo peak_hz = $spectrum_peak_hz
  echo bw10_hz = $spectrum_bw10_hz
  echo spur_db = $spectrum_spur_db
  echo vpp = $&vpp
  echo t_half_ns = $&t_half_ns
  echo vgd_max = $&vgd_max
  echo vds_max = $&vds_max
  echo vdd_min = $&vdd_min
end
.endc
.end
