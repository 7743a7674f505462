* doorpulse supply power over a long sleep after one burst
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../build/metered/doorpulse.spice

* one data edge from the preset state
Vdata datas 0 pwl(0 0 2n 0 2.1n {vdd})

.option method=gear reltol=1e-4 noinit
.save v(vdd) i(Vsupply) v(rf) v(iref) i(v.xdut.viref_dco)

.control
* default to the 3994 MHz code of the typical search, which ALTER can change
alterparam ccode = 4
alterparam fcode = 100
alterparam mwcode = 2
set num_threads=1
reset

* run the burst at a 50 ps TMAX and the sleep in long steps
* The tran line gives no TMAX, so ngspice takes TSTEP as TMAX up to the stop at 130 ns.
* ngspice derives TMAX again on resume, and nostepsizelimit then makes it TSTOP/50
* (about 200 ns), so the 10 us of sleep take about a hundred steps instead of 200,000.
stop when time > 130n
tran 50p 10.13u

* stop unless the burst part ran to the stop
* ngspice logs the stop as an error with the text of the last Newton failure that a shorter
* step recovered ("Too many iterations without convergence"), so the log alone does not tell.
let burst_end = time[length(time) - 1]
if burst_end < 130e-9 or burst_end > 131e-9
  echo "sleep failed: the burst part ended at $&burst_end s instead of the stop at 130 ns"
  quit 1
end
delete all
set nostepsizelimit
resume

* stop unless the run reached its end with a burst
let run_end = time[length(time) - 1]
let rf_magnitude = abs(v(rf))
let burst_peak = 0
meas tran burst_peak max rf_magnitude from=2n to=12n
if run_end < 10.129e-6 or burst_peak < 0.1
  echo "sleep failed: the run ended at $&run_end s, burst peak $&burst_peak V"
  quit 1
end

* average the supply and iref over windows ending at 130 ns, 9.13 us and 10.13 us
let supply_power = -v(vdd) * i(Vsupply)
let iref_current = i(v.xdut.viref_dco)
let iref_voltage = v(iref)
set starts = ( 80n 8.13u 9.13u 9.13u 9.13u )
set ends = ( 130n 9.13u 10.13u 10.13u 10.13u )
set signals = ( supply_power supply_power supply_power iref_current iref_voltage )
set scales = ( 1e6 1e6 1e6 1e6 1 )
let failed = 0
let index = 1
foreach name power_100ns_uw power_9us_uw power_10us_uw iref_ua iref_v
  set signal = $signals[$&index]
  set from = $starts[$&index]
  set to = $ends[$&index]
  let average = 1e6
  meas tran average avg $signal from=$from to=$to
  if average = 1e6
    echo "$name failed"
    let failed = failed + 1
  else
    let figure = average * $scales[$&index]
    echo "$name = $&figure"
  end
  let index = index + 1
end
if failed > 0
  quit 1
end
.endc
.end
