* doorpulse @name@, code search and burst figures on both data edges
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../spice/doorpulse.spice

* one data edge, rising unless data_fall is 1
.param data_fall=0
Vdata datas 0 pwl(0 {vdd*data_fall} 0.5n {vdd*data_fall} 0.6n {vdd*(1-data_fall)})

.option method=gear reltol=1e-4
.save v(rf) v(out) v(vdd) v(data) v(xdut.win) v(xdut.xdriver.x) v(xdut.ph1) v(xdut.en_fast) v(xdut.mask)

.control
set num_threads=1
let target = @target@
set search_ring = xdut.ph1

* keep the worse edge's figures across runs
let edge = 0
let edge_missing = 0
let worst_count = 0
let worst_error_mhz = 0
let worst_bw10_mhz = 0
let worst_spur_db = 0
let worst_vpp = 0
let worst_t_half_ns = 0
let worst_vgd_max = 0
let worst_vds_max = 0
let worst_vdd_min = 0
*@ search

* measure the best code on a rising, then a falling edge
while edge < 2
  set edge_name = rising
  if edge = 1
    set edge_name = falling
    alterparam ccode = $&code_c
    alterparam fcode = $&code_f
    alterparam data_fall = 1
    reset
    tran 2p 5.5n 0 5p
    let spectrum_in = v(rf)
    set spectrum_from = 0.5e-9
    set spectrum_to = 5.5e-9
*@ spectrum
  end

  if $spectrum_good = 0
    echo @name@ $edge_name edge: no spectrum on the best code
    let edge_missing = 1
  else
    let edge_error_mhz = abs($spectrum_peak_hz - target) / 1e6
    let edge_bw10_mhz = $spectrum_bw10_hz / 1e6
    let edge_spur_db = $spectrum_spur_db
    let burst_load = v(rf)
    let burst_data = v(data)
    let burst_stress = v(out) - v(xdut.win)
    let burst_drain = v(out) - v(xdut.xdriver.x)
    let burst_supply = v(vdd)
    set burst_from = 0.5e-9
    set burst_to = 5.5e-9
*@ burst
*@ worse
    echo @name@ $edge_name edge: error_mhz $&edge_error_mhz bw10_mhz $&edge_bw10_mhz vpp $&vpp t_half_ns $&t_half_ns vgd_max $&vgd_max vds_max $&vds_max vdd_min $&vdd_min spur_db $&edge_spur_db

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
      echo @name@ $edge_name edge: t_en_ns $&t_en_ns t_ring_ns $&t_ring_ns t_win_ns $&t_win_ns t_mask_ns $&t_mask_ns
    else
      echo @name@ $edge_name edge: start times missing, en_fast, ph1, win or mask never rose
    end
  end
  let edge = edge + 1
end

* report the worse edge
if edge_missing = 1 or worst_count < 2
  echo @name@ figures missing: an edge gave no spectrum
else
  echo error_mhz = $&worst_error_mhz
  echo bw10_mhz = $&worst_bw10_mhz
  echo vpp = $&worst_vpp
  echo t_half_ns = $&worst_t_half_ns
  echo vgd_max = $&worst_vgd_max
  echo vds_max = $&worst_vds_max
  echo vdd_min = $&worst_vdd_min
  echo spur_db = $&worst_spur_db
end
.endc
.end
