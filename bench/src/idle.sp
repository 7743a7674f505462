* doorpulse idle power after one burst
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../spice/doorpulse.spice

* one data edge, then a long sleep
Vdata datas 0 pwl(0 0 2n 0 2.1n {vdd})

.option method=gear reltol=1e-4
.save v(vdd) i(Vsupply)

.control
set num_threads=1
tran 10p 130n 0 50p

* average supply power over the last 50 ns
let supply_power = -v(vdd) * i(Vsupply)
meas tran idle_watts avg supply_power from=80n to=130n
let power_uw = idle_watts * 1e6
echo power_uw = $&power_uw
.endc
.end
