* doorpulse ripple, 3994 MHz code under supply ripple
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../spice/doorpulse.spice

* one rising data edge
Vdata datas 0 pwl(0 0 0.5n 0 0.6n {vdd})

.option method=gear reltol=1e-4
.save v(rf) v(xdut.ph1)

.control
set num_threads=1
let target = 3993.6e6
set search_ring = xdut.ph1
let phase = 0
let shift = 0
let worst_shift = 0
let quiet_peak = 0
*@ search
let quiet_peak = $spectrum_peak_hz

* add 60 mV peak-to-peak at 100 MHz in eight phases
alterparam ccode = $&code_c
alterparam fcode = $&code_f
alterparam ripple_vpp = 0.06
while phase < 360
  alterparam ripple_deg = $&phase
  reset
  tran 2p 5.5n 0 5p
  let spectrum_in = v(rf)
  set spectrum_from = 0.5e-9
  set spectrum_to = 5.5e-9
*@ spectrum
  if $spectrum_good = 1
    let shift = abs($spectrum_peak_hz - quiet_peak) / 1e6
  else
    let shift = 1e6
  end
  echo ripple phase $&phase shift $&shift MHz
  if shift > worst_shift
    let worst_shift = shift
  end
  let phase = phase + 45
end
let shift_mhz = worst_shift
echo shift_mhz = $&shift_mhz
.endc
.end
