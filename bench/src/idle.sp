* doorpulse idle power after one burst
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../spice/doorpulse.spice

* one data edge, then a long sleep
Vdata datas 0 pwl(0 0 2n 0 2.1n {vdd})

* start every latch and TSPC node away from its preset
.ic v(xdut.xoneshot.timer)={vdd}
+ v(xdut.xmask.step0_b)=0 v(xdut.xmask.step2_b)=0 v(xdut.xmask.step4_b)=0
+ v(xdut.xmask.after_even)=0 v(xdut.xmask.after_odd)=0
+ v(xdut.xmask.step1)={vdd} v(xdut.xmask.step3)={vdd} v(xdut.xmask.kill)={vdd}
+ v(xdut.xmask.stop_pre)={vdd}

.option method=gear reltol=1e-4
.save v(vdd) i(Vsupply) v(xdut.xoneshot.latch_b) v(xdut.xoneshot.latch) v(xdut.xoneshot.timer)
+ v(xdut.xmask.step0_b) v(xdut.xmask.step2_b) v(xdut.xmask.step4_b) v(xdut.xmask.after_even)
+ v(xdut.xmask.after_odd) v(xdut.xmask.step1) v(xdut.xmask.step3) v(xdut.xmask.kill)
+ v(xdut.xmask.stop_pre)

.control
set num_threads=1
tran 10p 130n 0 50p

* average supply power over the last 50 ns
let supply_power = -v(vdd) * i(Vsupply)
meas tran idle_watts avg supply_power from=80n to=130n
let power_uw = idle_watts * 1e6
echo power_uw = $&power_uw

* find the node furthest from its preset rail at the end
let rail = v(vdd)[length(time) - 1]
let high_nodes = vector(6)
let high_nodes[0] = v(xdut.xoneshot.latch_b)[length(time) - 1]
let high_nodes[1] = v(xdut.xmask.step0_b)[length(time) - 1]
let high_nodes[2] = v(xdut.xmask.step2_b)[length(time) - 1]
let high_nodes[3] = v(xdut.xmask.step4_b)[length(time) - 1]
let high_nodes[4] = v(xdut.xmask.after_even)[length(time) - 1]
let high_nodes[5] = v(xdut.xmask.after_odd)[length(time) - 1]
let low_nodes = vector(6)
let low_nodes[0] = v(xdut.xoneshot.latch)[length(time) - 1]
let low_nodes[1] = v(xdut.xoneshot.timer)[length(time) - 1]
let low_nodes[2] = v(xdut.xmask.step1)[length(time) - 1]
let low_nodes[3] = v(xdut.xmask.step3)[length(time) - 1]
let low_nodes[4] = v(xdut.xmask.kill)[length(time) - 1]
let low_nodes[5] = v(xdut.xmask.stop_pre)[length(time) - 1]
let high_error = vecmax(rail - high_nodes)
let low_error = vecmax(abs(low_nodes))
let node_error_mv = 1000 * high_error
if low_error > high_error
  let node_error_mv = 1000 * low_error
end
echo node_error_mv = $&node_error_mv
.endc
.end
