* doorpulse model, oneshot block run
.include @header@
.include @netlist@

* data edge through 100 ohm, STOP low, EN loads of the transmitter
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Vdata datas 0 pwl(0 0 0.5n 0 0.6n {vdd})
Rdata datas data 100
Vstop stop 0 0
Xoneshot data stop en_fast en_fast_b en_slow en_slow_b vdd 0 oneshot
Cen_fast en_fast 0 0.33p
Cen_fast_b en_fast_b 0 0.25p
Cen_slow en_slow 0 50f
Cen_slow_b en_slow_b 0 50f
.ic v(en_fast)=0 v(en_fast_b)={vdd} v(en_slow)=0 v(en_slow_b)={vdd} v(xoneshot.latch)=0 v(xoneshot.latch_b)={vdd}

.control
set num_threads=1
tran 2p 2n 0 10p
let half = v(vdd)[0] / 2
meas tran data_edge when v(data)=$&half rise=1
meas tran enable_edge when v(en_fast)=$&half rise=1
let enable_delay = enable_edge - data_edge
echo "oneshot enable_s $&enable_delay"
.endc
.end
