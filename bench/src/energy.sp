* doorpulse supply energy of each block over one burst
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../build/metered/doorpulse.spice

* one rising data edge
Vdata datas 0 pwl(0 0 0.5n 0 0.6n {vdd})

.option method=gear reltol=1e-4 noinit
.save v(vdd) i(Vsupply) i(lcoil) v(rf) v(data) v(xdut.stop)
+ i(v.xdut.vvdd_oneshot) i(v.xdut.vvdd_dco) i(v.xdut.vvdd_mask) i(v.xdut.vvdd_predriver)
+ i(v.xdut.vvdd_decap)

.control
* default to the 3994 MHz code of the typical search, which ALTER can change
alterparam ccode = 4
alterparam fcode = 100
alterparam mwcode = 2
set num_threads=1
reset
tran 2p 10.5n 0 5p

* window from the data edge to 10.5 ns, after STOP and the ring-down
let window_from = 0.5e-9
let window_to = 10.5e-9
let run_end = time[length(time) - 1]
let stop_rise = 0
let rf_peak = 0
let rf_tail = 1e6
let rf_magnitude = abs(v(rf))
let stop_level = v(vdd)[0] / 2
meas tran stop_rise when v(xdut.stop)=$&stop_level rise=1
meas tran rf_peak max rf_magnitude from=0.5n to=10.5n
meas tran rf_tail max rf_magnitude from=9.5n to=10.5n
if run_end < 10.499e-9 or stop_rise = 0 or rf_peak < 0.1 or rf_tail = 1e6
  echo "energy failed: the run ended at $&run_end s, STOP rose at $&stop_rise s, burst peak $&rf_peak V"
  quit 1
end
let window_from_ns = window_from * 1e9
let window_to_ns = window_to * 1e9
let stop_ns = (stop_rise - window_from) * 1e9
let tail_mv = rf_tail * 1e3
echo window_from_ns = $&window_from_ns
echo window_to_ns = $&window_to_ns
echo stop_ns = $&stop_ns
echo tail_mv = $&tail_mv

* integrate each block's supply power, the driver's through the coil
set blocks = ( driver predriver dco mask oneshot decap )
set meters = ( lcoil v.xdut.vvdd_predriver v.xdut.vvdd_dco v.xdut.vvdd_mask v.xdut.vvdd_oneshot v.xdut.vvdd_decap )
let failed = 0
let total_pj = 0
let index = 1
foreach block $blocks
  set meter = $meters[$&index]
  let block_power = v(vdd) * i($meter)
  let energy = 1e6
  meas tran energy integ block_power from=$&window_from to=$&window_to
  if energy = 1e6
    echo "{$block}_pj failed"
    let failed = failed + 1
  else
    let block_pj = energy * 1e12
    let total_pj = total_pj + block_pj
    echo "{$block}_pj = $&block_pj"
  end
  let index = index + 1
end

* net charge of the decap, and the supply pin against the sum
let decap_current = i(v.xdut.vvdd_decap)
let supply_power = -v(vdd) * i(Vsupply)
let decap_charge = 1e6
let supply_energy = 1e6
meas tran decap_charge integ decap_current from=$&window_from to=$&window_to
meas tran supply_energy integ supply_power from=$&window_from to=$&window_to
if failed > 0 or decap_charge = 1e6 or supply_energy = 1e6
  echo "energy failed: a block, the decap charge or the supply pin did not measure"
  quit 1
end
let decap_charge_pc = decap_charge * 1e12
let supply_pj = supply_energy * 1e12
let mismatch_pct = 100 * (total_pj - supply_pj) / supply_pj
echo decap_charge_pc = $&decap_charge_pc
echo total_pj = $&total_pj
echo supply_pj = $&supply_pj
echo mismatch_pct = $&mismatch_pct

* fail where the blocks miss part of the supply current
if abs(mismatch_pct) > 3
  echo "energy failed: the blocks sum to $&total_pj pJ against $&supply_pj pJ at the supply pin"
  quit 1
end
.endc
.end
