* doorpulse @name@, code search and burst figures
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../spice/doorpulse.spice

* one rising data edge
Vdata datas 0 pwl(0 0 0.5n 0 0.6n {vdd})

.option method=gear reltol=1e-4
.save v(rf) v(out) v(data) v(xdut.win) v(xdut.ph1) v(xdut.en_fast) v(xdut.mask)

.control
set num_threads=1
let target = @target@
set search_ring = xdut.ph1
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

  * time each stage of the start after the data edge
  let start_level = burst_data_middle
  let start_en = 0
  let start_ring = 0
  let start_window = 0
  let start_mask = 0
  meas tran start_en when v(xdut.en_fast)=start_level rise=1
  meas tran start_ring when v(xdut.ph1)=start_level rise=1
  meas tran start_window when v(xdut.win)=start_level rise=1
  meas tran start_mask when v(xdut.mask)=start_level rise=1
  if start_en > 0 and start_ring > 0 and start_window > 0 and start_mask > 0
    let t_en_ns = (start_en - burst_edge) * 1e9
    let t_ring_ns = (start_ring - burst_edge) * 1e9
    let t_win_ns = (start_window - burst_edge) * 1e9
    let t_mask_ns = (start_mask - burst_edge) * 1e9
    echo t_en_ns = $&t_en_ns
    echo t_ring_ns = $&t_ring_ns
    echo t_win_ns = $&t_win_ns
    echo t_mask_ns = $&t_mask_ns
  else
    echo @name@ start times missing: en_fast, ph1, win or mask never rose
  end
end
.endc
.end
