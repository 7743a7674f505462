Predriver, driver, DC block and decap block run

.include hdr.spice
.include ../../build/netlist/predriver.spice
.include ../../build/extracted/driver.spice
.include ../../build/netlist/dcblock.spice
.include ../../build/netlist/decap.spice

.option method=gear reltol=1e-4

* burst timing from the ring rate
.param ring_rate=1.331e9 period={1/ring_rate} edge=40p
.param t_en=1n t_ring={t_en+100p} t_mask={t_ring+2.5*period} t_stop={t_mask+2*period/3}

* stand-in inverter for phase buffers and EN drivers
.subckt bench_inv in out vdd wn=2u wp=4u
XMp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMn out in 0 0 sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends

* supply through 0.5 ohm, stand-ins on their own ideal rail
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Vbench vbench 0 {vdd}

* ring phases 120 degrees apart, three ring periods, then the preset state
Vph1 ph1_in 0 pulse({vdd} 0 {t_ring} {edge} {edge} {period/2-edge} {period} 3)
Vph2 ph2_in 0 pulse({vdd} 0 {t_ring+period/3} {edge} {edge} {period/2-edge} {period} 3)
Vph3 ph3_in 0 pulse(0 {vdd} {t_ring+period/6} {edge} {edge} {period/2-edge} {period} 3)
Xph1 ph1_in ph1_buf vbench bench_inv
Xph2 ph2_in ph2 vbench bench_inv
Xph3 ph3_in ph3 vbench bench_inv

* mask for five ring half-periods, en_fast until STOP
Vmask mask_in 0 pulse({vdd} 0 {t_en} {edge} {edge} {t_mask-t_en-edge} 100n 1)
Ven en_in 0 pulse({vdd} 0 {t_en} {edge} {edge} {t_stop-t_en-edge} 100n 1)
Xmask mask_in mask_buf vbench bench_inv wn=8u wp=16u
Xen en_in en_fast_buf vbench bench_inv wn=8u wp=16u

* current sense on ph1, en_fast and mask
Vsense_ph1 ph1_buf ph1 0
Vsense_en en_fast_buf en_fast 0
Vsense_mask mask_buf mask 0

* blocks under test
Vsense_pre vdd vdd_pre 0
Xpredriver ph1 ph2 ph3 mask en_fast g1 g2 g3 win vdd_pre 0 predriver
Xdriver out g1 g2 g3 win 0 driver
Xdcblock out rf dcblock
Xdecap vdd 0 decap

* coil, pad and antenna
Vsense_coil vdd coil_top 0
Lcoil coil_top coil 2.5n
Rcoil coil out 6.3
Cpad rf 0 80f
Rantenna rf 0 50

* network probe, zero in the transient
Iprobe out 0 dc 0 ac 1

.control
set num_threads=1
set rates = ( 1.165e9 1.331e9 1.498e9 )
save v(rf) v(out) v(win) v(xdriver.x) v(vdd) v(en_fast) i(vsense_coil) i(vsense_pre) i(vsense_ph1) i(vsense_en) i(vsense_mask)
set failures = 0

* find the peak of the network transimpedance
ac lin 701 2.5G 6G
let gain = mag(v(rf))
let slope = deriv(gain)
let f_peak = -1
meas ac f_peak when slope=0 fall=1
meas ac z_peak max gain
if f_peak < 0
  set failures = 1
  echo "network peak not found"
else
  echo "network peak gain $&z_peak ohm at $&f_peak Hz"
end

foreach rate $rates
  alterparam ring_rate = $rate
  reset
  echo "ring rate $rate Hz: running"
  tran 2p 8n 0 20p

  * repeat the burst timing for the measures
  let period = 1/$rate
  let t_en = 1n
  let t_ring = t_en + 100p
  let t_stop = t_ring + 2.5*period + 2*period/3
  let t_end = t_stop + 1.5n

  * clear results so a failed measure is caught
  let v_max = 1e9
  let v_min = 1e9
  let vgd_max = 1e9
  let vds_max = 1e9
  let e_driver = 1e9
  let e_pre = 1e9
  let vdd_rest = 1e9
  let vdd_low = 1e9
  let t_window = 1e9
  let q_ph1 = 1e9
  let q_en = 1e9
  let q_mask = 1e9

  * read the burst
  let from = t_en
  let upto = t_stop + 0.5n
  meas tran v_max max v(rf) from=$&from to=$&upto
  meas tran v_min min v(rf) from=$&from to=$&upto
  let vgd = v(out) - v(win)
  meas tran vgd_max max vgd
  let vds = v(out) - v(xdriver.x)
  meas tran vds_max max vds
  let p_driver = v(vdd)*i(vsense_coil)
  let p_pre = v(vdd)*i(vsense_pre)
  let from = t_en - 0.1n
  meas tran e_driver integ p_driver from=$&from to=$&t_end
  meas tran e_pre integ p_pre from=$&from to=$&t_end
  let from = t_en - 50p
  meas tran vdd_rest find v(vdd) at=$&from
  let from = t_en
  meas tran vdd_low min v(vdd) from=$&from to=$&t_end
  let half = vdd_rest/2
  meas tran t_window trig v(en_fast) val=$&half rise=1 targ v(win) val=$&half rise=1
  let from = t_ring - 20p
  let upto = t_ring + period/6 - 20p
  meas tran q_ph1 integ i(vsense_ph1) from=$&from to=$&upto
  let from = t_en - 20p
  let upto = t_en + 200p
  meas tran q_en integ i(vsense_en) from=$&from to=$&upto
  meas tran q_mask integ i(vsense_mask) from=$&from to=$&upto

  * check and print
  let results = vector(12)
  let results[0] = v_max
  let results[1] = v_min
  let results[2] = vgd_max
  let results[3] = e_driver
  let results[4] = e_pre
  let results[5] = vdd_rest
  let results[6] = vdd_low
  let results[7] = t_window
  let results[8] = q_ph1
  let results[9] = q_en
  let results[10] = q_mask
  let results[11] = vds_max
  if vecmax(results) > 1e8
    set failures = 1
    echo "ring rate $rate Hz: a measure failed"
  end
  let vpp = v_max - v_min
  let droop_mv = (vdd_rest - vdd_low)*1e3
  let e_driver_pj = e_driver*1e12
  let e_pre_pj = e_pre*1e12
  let t_window_ps = t_window*1e12
  let c_ph_ff = q_ph1/vdd_rest*1e15
  let c_en_ff = q_en/vdd_rest*1e15
  let c_mask_ff = q_mask/vdd_rest*1e15
  echo "ring rate $rate Hz: vpp $&vpp V, vgd_max $&vgd_max V, vds_max $&vds_max V, driver $&e_driver_pj pJ, predriver $&e_pre_pj pJ, droop $&droop_mv mV, window $&t_window_ps ps, ph1 load $&c_ph_ff fF, en_fast load $&c_en_ff fF, mask load $&c_mask_ff fF"

  * spectrum of the burst
  let spectrum_in = v(rf)
  let from = t_en
  let upto = t_stop + 0.5n
  set spectrum_from = "$&from"
  set spectrum_to = "$&upto"
*@ spectrum
  let carrier = 3*$rate
  if $spectrum_good = 0
    set failures = 1
    echo "ring rate $rate Hz: no spectrum"
  else
    echo "ring rate $rate Hz: spectral peak $spectrum_peak_hz Hz against three times the ring rate $&carrier Hz, bw10 $spectrum_bw10_hz Hz, spur $spectrum_spur_db dB"
  end
end

* idle leakage after a burst
echo "idle: running 100 ns after a burst"
tran 5p 106n 0 40p
let i_driver = 1e9
let i_pre = 1e9
let vdd_idle = 1e9
meas tran i_driver avg i(vsense_coil) from=56n to=106n
meas tran i_pre avg i(vsense_pre) from=56n to=106n
meas tran vdd_idle avg v(vdd) from=56n to=106n
let results = vector(3)
let results[0] = i_driver
let results[1] = i_pre
let results[2] = vdd_idle
if vecmax(results) > 1e8
  set failures = 1
  echo "idle: a measure failed"
end
let p_driver_uw = i_driver*vdd_idle*1e6
let p_pre_uw = i_pre*vdd_idle*1e6
echo "idle: driver $&p_driver_uw uW, predriver $&p_pre_uw uW"

if $failures > 0
  echo "driver block run: failed measures, see above"
else
  echo "driver block run: done"
end
.endc

.end
