* doorpulse ripple, 3994 MHz code under supply ripple on both data edges
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../spice/doorpulse.spice

* one data edge at data_edge, rising unless data_fall is 1
.param data_fall=0 data_edge=0.5n
Vdata datas 0 pwl(0 {vdd*data_fall} {data_edge} {vdd*data_fall} {data_edge+1e-10} {vdd*(1-data_fall)})

.option method=gear reltol=1e-4
.save v(rf) v(xdut.ph1)

.control
set num_threads=1
let target = 3993.6e6
set search_ring = xdut.ph1
let edge = 0
let eighth = 0
let edge_time = 0
let stop_time = 0
let shift = 0
let worst_shift = 0
let quiet_rising = 0
let quiet_falling = 0
let quiet_peak = 0
let ripple_missing = 0
*@ search
if $spectrum_good = 1
  let quiet_rising = $spectrum_peak_hz
else
  let ripple_missing = 1
end

* falling edge on the same code without ripple
alterparam ccode = $&code_c
alterparam fcode = $&code_f
alterparam data_fall = 1
reset
tran 2p 5.5n 0 5p
let spectrum_in = v(rf)
set spectrum_from = 0.5e-9
set spectrum_to = 5.5e-9
*@ spectrum
if $spectrum_good = 1
  let quiet_falling = $spectrum_peak_hz
else
  let ripple_missing = 1
end
echo ripple quiet peaks: rising $&quiet_rising Hz, falling $&quiet_falling Hz

* add 60 mV peak-to-peak at 100 MHz, starting at its mean at t = 0, so that
* every node is in steady state, and move the data edge across its period
alterparam ripple_vpp = 0.06
while edge < 2
  alterparam data_fall = $&edge
  let quiet_peak = quiet_rising
  set edge_name = rising
  if edge = 1
    let quiet_peak = quiet_falling
    set edge_name = falling
  end
  let eighth = 0
  while eighth < 8
    let edge_time = 0.5e-9 + eighth * 1.25e-9
    let stop_time = edge_time + 5e-9
    alterparam data_edge = $&edge_time
    reset
    tran 2p $&stop_time 0 5p
    let spectrum_in = v(rf)
    set spectrum_from = "$&edge_time"
    set spectrum_to = "$&stop_time"
*@ spectrum
    if $spectrum_good = 1
      let shift = abs($spectrum_peak_hz - quiet_peak) / 1e6
    else
      let shift = 0
      let ripple_missing = 1
    end
    echo ripple $edge_name edge at $&edge_time s: shift $&shift MHz
    if shift > worst_shift
      let worst_shift = shift
    end
    let eighth = eighth + 1
  end
  let edge = edge + 1
end

if ripple_missing = 1
  echo ripple figures missing: a run gave no spectrum
else
  let shift_mhz = worst_shift
  echo shift_mhz = $&shift_mhz
end
.endc
.end
