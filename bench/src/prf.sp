* doorpulse average power at 10 Mpulse/s
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../spice/doorpulse.spice

* data edges every 100 ns
Vdata datas 0 pwl(0 0 0.5n 0 0.6n {vdd} 100.5n {vdd} 100.6n 0 200.5n 0 200.6n {vdd})

.option method=gear reltol=1e-4
.save v(rf) v(vdd) i(Vsupply) v(xdut.ph1)

.control
set num_threads=1
let target = 3993.6e6
set search_ring = xdut.ph1
*@ search

* run two whole periods on the best code
alterparam ccode = $&code_c
alterparam fcode = $&code_f
reset
tran 5p 200.5n 0 20p

* count the bursts whose envelope passes 0.1 V
let rf_magnitude = abs(v(rf))
let first_burst = 0
let second_burst = 0
meas tran first_burst max rf_magnitude from=0.5n to=10.5n
meas tran second_burst max rf_magnitude from=100.5n to=110.5n
let bursts = (first_burst gt 0.1) + (second_burst gt 0.1)
echo bursts = $&bursts

if bursts < 2
  echo prf figures missing: only $&bursts of the 2 bursts fired
else
  let supply_power = -v(vdd) * i(Vsupply)
  meas tran average_watts avg supply_power from=0.5n to=200.5n
  let power_mw = average_watts * 1e3
  let energy_pj = average_watts * 100e-9 * 1e12
  echo power_mw = $&power_mw
  echo energy_pj = $&energy_pj
end
.endc
.end
