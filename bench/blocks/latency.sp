* latency path of the whole transmitter
.include hdr.spice
.include ../../netlist/oneshot.spice
.include ../../netlist/dco_ring.spice
.include ../../netlist/dco_caps.spice
.include ../../netlist/dco_dac.spice
.include ../../netlist/mask_generator.spice
.include ../../netlist/predriver.spice
.include ../../extracted/driver.spice
.include ../../netlist/dcblock.spice
.include ../../netlist/decap.spice
.include ../../../bench/fixture.sp
.include ../../../spice/dco.spice
.include ../../../spice/doorpulse.spice
.option method=gear reltol=1e-4

* codes of the 3494 MHz channel at slow
.param ccode=2 fcode=172

* one rising data edge
Vdata datas 0 pwl(0 0 0.5n 0 0.6n {vdd})

.save v(data) v(vdd) v(rf) v(xdut.en_fast) v(xdut.en_fast_b) v(xdut.en_slow) v(xdut.mask) v(xdut.win)
+ v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.stop)
+ v(xdut.xpredriver.n1) v(xdut.xmask.mask_b) v(xdut.xoneshot.latch_b) v(xdut.xoneshot.latch) i(vsupply)

.control
set num_threads=1
tran 2p 6n 0 10p
let supply = v(vdd)[0]
let half = supply/2

* edges at half VDD
meas tran t_data when v(data)=$&half rise=1
meas tran t_latch_b when v(xdut.xoneshot.latch_b)=$&half fall=1
meas tran t_en_fast when v(xdut.en_fast)=$&half rise=1
meas tran t_en_fast_b when v(xdut.en_fast_b)=$&half fall=1
meas tran t_en_slow when v(xdut.en_slow)=$&half rise=1
meas tran t_mask_b when v(xdut.xmask.mask_b)=$&half fall=1
meas tran t_mask when v(xdut.mask)=$&half rise=1
meas tran t_win when v(xdut.win)=$&half rise=1
meas tran t_ph1 when v(xdut.ph1)=$&half rise=1
meas tran t_ph2 when v(xdut.ph2)=$&half rise=1
meas tran t_ph3_fall when v(xdut.ph3)=$&half fall=1
meas tran t_g1 when v(xdut.g1)=$&half rise=1
meas tran t_g2 when v(xdut.g2)=$&half rise=1
meas tran t_g3 when v(xdut.g3)=$&half rise=1
meas tran t_g3_fall when v(xdut.g3)=$&half fall=1
meas tran g3_top max v(xdut.g3) from=0.5n to=2n
meas tran t_mask_fall when v(xdut.mask)=$&half fall=1
meas tran t_stop when v(xdut.stop)=$&half rise=1

* half of the largest load excursion
let load = abs(v(rf))
meas tran peak max load from=0.5n to=5.5n
let half_peak = peak/2
meas tran t_half when load=$&half_peak rise=1
meas tran mean_current avg i(vsupply) from=0.4n to=6n
let energy_pj = -mean_current*5.6e-9*supply*1e12

* print every edge from the data edge
echo "latency results"
foreach name latch_b en_fast en_fast_b en_slow mask_b mask win ph1 ph2 ph3_fall g1 g2 g3 g3_fall mask_fall stop half
  let delay = (t_$name - t_data)*1e12
  echo "latency: $name $&delay ps"
end
let mask_after_ph1 = (t_mask_fall - t_ph1)*1e12
echo "latency: mask fall after the first ph1 rise $&mask_after_ph1 ps"
echo "latency: g3_top $&g3_top V, peak $&peak V, energy $&energy_pj pJ"
.endc
.end
