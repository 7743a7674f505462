* oneshot block run
.include hdr.spice
.include ../../netlist/oneshot.spice
.option method=gear reltol=1e-4

* supplies through 0.5 ohm, one for each copy of the cell
Vbench vbench 0 {vdd}
Vnormal vs_normal 0 {vdd}
Rnormal vs_normal vdd_normal 0.5
Vbackstop vs_backstop 0 {vdd}
Rbackstop vs_backstop vdd_backstop 0.5
Vreversed vs_reversed 0 {vdd}
Rreversed vs_reversed vdd_reversed 0.5

* DATA with 100 ps edges through 100 ohm
* The fall at 7 ns lands while STOP is held high and must be dropped.
Vdata datas 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 18n 0 18.1n {vdd} 30n {vdd} 30.1n 0)
Rnormal_data datas data_normal 100
Rbackstop_data datas data_backstop 100
Rreversed_data datas data_reversed 100

* STOP about 2.5 ns after en_fast, from a chain of slow inverters
* STOP is also held high from 6 to 9 ns, so the drop test does not depend on the chain delay.
Vforce force 0 pulse(0 {vdd} 6n 50p 50p 3n 1)
.subckt slow_inverter a y vdd
XP y a vdd vdd sg13_lv_pmos w=0.5u l=0.6u ng=1
XN y a 0 0 sg13_lv_nmos w=0.3u l=0.6u ng=1
.ends
.subckt stop_delay a y vdd
X1 a d1 vdd slow_inverter
X2 d1 d2 vdd slow_inverter
X3 d2 d3 vdd slow_inverter
X4 d3 d4 vdd slow_inverter
X5 d4 d5 vdd slow_inverter
X6 d5 d6 vdd slow_inverter
X7 d6 d7 vdd slow_inverter
X8 d7 d8 vdd slow_inverter
XP y_b d8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN y_b d8 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XQ y y_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM y y_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends
.subckt stop_source fast force stop vdd
Xchain fast delayed vdd stop_delay
XPa m delayed vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XPb either force m vdd sg13_lv_pmos w=4u l=0.13u ng=1
XNa either delayed 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XNb either force 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPo stop either vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XNo stop either 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
.ends

* cell with STOP from the delay chain
Xnormal data_normal stop_normal fast_normal fast_b_normal slow_normal slow_b_normal vdd_normal 0 oneshot
Xnormal_stop fast_normal force stop_normal vbench stop_source
Cnormal_fast fast_normal 0 330f
Cnormal_fast_b fast_b_normal 0 250f
Cnormal_slow slow_normal 0 60f
Cnormal_slow_b slow_b_normal 0 60f

* cell with STOP held low, cleared by its backstop
Xbackstop data_backstop stop_backstop fast_backstop fast_b_backstop slow_backstop slow_b_backstop vdd_backstop 0 oneshot
Rbackstop_stop stop_backstop 0 1k
Cbackstop_fast fast_backstop 0 330f
Cbackstop_fast_b fast_b_backstop 0 250f
Cbackstop_slow slow_backstop 0 60f
Cbackstop_slow_b slow_b_backstop 0 60f

* cell started with every latch node opposite to its preset
Xreversed data_reversed stop_reversed fast_reversed fast_b_reversed slow_reversed slow_b_reversed vdd_reversed 0 oneshot
Xreversed_stop fast_reversed force stop_reversed vbench stop_source
Creversed_fast fast_reversed 0 330f
Creversed_fast_b fast_b_reversed 0 250f
Creversed_slow slow_reversed 0 60f
Creversed_slow_b slow_b_reversed 0 60f

.ic v(xnormal.latch_b)={vdd} v(xnormal.latch)=0 v(xnormal.timer)=0
.ic v(xbackstop.latch_b)={vdd} v(xbackstop.latch)=0 v(xbackstop.timer)=0
.ic v(xreversed.latch_b)=0 v(xreversed.latch)={vdd} v(xreversed.timer)={vdd}

.save v(data_normal) v(fast_normal) v(fast_b_normal) v(slow_normal) v(slow_b_normal) v(stop_normal)
.save v(fast_backstop) i(vnormal) v(xreversed.latch_b) v(xreversed.latch) v(xreversed.timer)
.save v(fast_reversed) v(vbench)

.control
set num_threads=1
echo "oneshot: transient with three copies of the cell"
* Start from the initial conditions without an operating point, which fails at slow_cold with the reversed copy.
tran 5p 135n 0 20p uic
let supply = v(vbench)[0]
let half = supply/2

* delays from the rising DATA edge at the pin
meas tran rise_fast trig v(data_normal) val=$&half rise=1 targ v(fast_normal) val=$&half rise=1
meas tran rise_fast_b trig v(data_normal) val=$&half rise=1 targ v(fast_b_normal) val=$&half fall=1
meas tran rise_slow trig v(data_normal) val=$&half rise=1 targ v(slow_normal) val=$&half rise=1
meas tran rise_slow_b trig v(data_normal) val=$&half rise=1 targ v(slow_b_normal) val=$&half fall=1

* delays from the falling DATA edge at 30 ns
meas tran fall_fast trig v(data_normal) val=$&half fall=1 td=25n targ v(fast_normal) val=$&half rise=1 td=25n
meas tran fall_slow trig v(data_normal) val=$&half fall=1 td=25n targ v(slow_normal) val=$&half rise=1 td=25n

* EN pulse and STOP
meas tran stop_after trig v(fast_normal) val=$&half rise=1 td=1n targ v(stop_normal) val=$&half rise=1 td=1n
meas tran en_width trig v(fast_normal) val=$&half rise=1 td=1n targ v(fast_normal) val=$&half fall=1 td=1n
meas tran dropped_peak max v(fast_normal) from=7.05n to=17n

* backstop with STOP held low
meas tran backstop trig v(fast_backstop) val=$&half rise=1 td=1n targ v(fast_backstop) val=$&half fall=1 td=1n

* idle current after the bursts
meas tran idle_current avg i(vnormal) from=115n to=135n

* nodes of the reversed copy at the end
meas tran latch_b_end find v(xreversed.latch_b) at=135n
meas tran latch_end find v(xreversed.latch) at=135n
meas tran timer_end find v(xreversed.timer) at=135n
meas tran reversed_peak max v(fast_reversed) from=18.05n to=22n

echo "oneshot results"
let rise_fast_ps = rise_fast*1e12
let rise_fast_b_ps = rise_fast_b*1e12
let rise_slow_ps = rise_slow*1e12
let rise_slow_b_ps = rise_slow_b*1e12
let fall_fast_ps = fall_fast*1e12
let fall_slow_ps = fall_slow*1e12
let stop_after_ns = stop_after*1e9
let en_width_ns = en_width*1e9
let backstop_ns = backstop*1e9
let idle_uw = -idle_current*supply*1e6
let node_error_mv = 1e3*max(vecmax(abs(latch_b_end-supply)), max(abs(latch_end), abs(timer_end)))
let dropped = dropped_peak lt half
print rise_fast_ps rise_fast_b_ps rise_slow_ps rise_slow_b_ps fall_fast_ps fall_slow_ps
print stop_after_ns en_width_ns dropped_peak dropped backstop_ns
print idle_uw node_error_mv reversed_peak
.endc
.end
