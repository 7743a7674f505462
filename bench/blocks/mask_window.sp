* mask generator window and STOP
.include hdr.spice
.include ../../netlist/mask_generator.spice
.include ../../netlist/predriver.spice
.option method=gear reltol=1e-4

.param rate=1.3e9 mwcode=2
.param period={1/rate}
.param start=2n lead=100p late=210p late_b=280p width=7n edge=20p
.param first={start+lead}
.param cycles={floor(width*rate+0.5)}

* supplies through 0.5 ohm, the cell on its own source
Vbench vbench 0 {vdd}
Vcell vs_cell 0 {vdd}
Rcell vs_cell vdd_cell 0.5
Vpre vs_pre 0 {vdd}
Rpre vs_pre vdd_pre 0.5

* width code through 1 kohm
Vmw0 mw0s 0 {vdd*(mwcode-2*floor(mwcode/2))}
Vmw1 mw1s 0 {vdd*floor(mwcode/2)}
Rmw0 mw0s mw0 1k
Rmw1 mw1s mw1 1k

* en_fast, en_slow and en_slow_b through transistor inverters, timed as the oneshot at slow
Vfast fast_src 0 pulse({vdd} 0 {start} {edge} {edge} {width} 1)
Vslow slow_src 0 pulse({vdd} 0 {start+late} {edge} {edge} {width} 1)
Vslow_b slow_b_src 0 pulse(0 {vdd} {start+late_b} {edge} {edge} {width} 1)
.subckt bench_inverter a y vdd wp=4u wn=2u
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XN y a 0 0 sg13_lv_nmos w={wn} l=0.13u ng=1
.ends
Xfast fast_src en_fast vbench bench_inverter wp=24u wn=12u
Xslow slow_src en_slow vbench bench_inverter wp=16u wn=8u
Xslow_b slow_b_src en_slow_b vbench bench_inverter wp=16u wn=8u
Cfast en_fast 0 40f
Cslow en_slow 0 50f
Cslow_b en_slow_b 0 50f

* stand-in ring phases, sources gated to the idle state outside the burst
* The gate opens and closes a twelfth of a period before a ph1 rise, where the phases are at rest.
Vph1 ph1_src 0 pulse({vdd} 0 {first} {edge} {edge} {period/2-edge} {period})
Vph2 ph2_src 0 pulse({vdd} 0 {first+period/3} {edge} {edge} {period/2-edge} {period})
Vph3 ph3_src 0 pulse(0 {vdd} {first+period/6} {edge} {edge} {period/2-edge} {period})
Vgate gate 0 pulse(0 {vdd} {first-period/12} {edge} {edge} {cycles*period} 1)
Vgate_b gate_b 0 pulse({vdd} 0 {first-period/12} {edge} {edge} {cycles*period} 1)
.subckt bench_nor a b y vdd
XPa m a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XPb y b m vdd sg13_lv_pmos w=16u l=0.13u ng=4
XNa y a 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XNb y b 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
.ends
.subckt bench_nand a b y vdd
XPa y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XPb y b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XNa y a m 0 sg13_lv_nmos w=8u l=0.13u ng=2
XNb m b 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
.ends
Xph1 ph1_src gate_b ph1 vbench bench_nor
Xph2 ph2_src gate_b ph2 vbench bench_nor
Xph3 ph3_src gate ph3 vbench bench_nand

* current probes on the phase pins of the cell
Vprobe1 ph1 ph1_cell 0
Vprobe2 ph2 ph2_cell 0
Vprobe3 ph3 ph3_cell 0
Vprobe_fast en_fast fast_cell 0

Xcell fast_cell en_slow en_slow_b ph1_cell ph2_cell ph3_cell mw0 mw1 mask stop vdd_cell 0 mask_generator

* loads: the predriver on MASK, slice and cascode gates on its outputs, the oneshot reset on STOP
Xpre ph1 ph2 ph3 mask en_fast g1 g2 g3 win vdd_pre 0 predriver
Cg1 g1 0 150f
Cg2 g2 0 150f
Cg3 g3 0 150f
Cwin win 0 250f
Cstop stop 0 30f

* every count and preset node starts opposite to its idle level
.ic v(xcell.step0_b)=0 v(xcell.step1)={vdd} v(xcell.step2_b)=0 v(xcell.step3)={vdd}
.ic v(xcell.step4_b)=0 v(xcell.kill)={vdd} v(xcell.after_even)=0 v(xcell.after_odd)=0
.ic v(xcell.stop_pre)={vdd}

.save v(ph1) v(ph2) v(ph3) v(mask) v(stop) v(en_fast) v(vbench) i(vcell) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe_fast)
.save v(xcell.step0_b) v(xcell.step1) v(xcell.step2_b) v(xcell.step3) v(xcell.step4_b)
.save v(xcell.kill) v(xcell.after_even) v(xcell.after_odd) v(xcell.stop_pre)

.control
set num_threads=1
set rates = ( 1.0e9 1.3e9 1.6e9 )
set codes = ( 0 1 2 3 )
echo "mask_window: ring_ghz mw window_ns window_half after_first_half stop_after_ns stop_cycles"
foreach r $rates
  foreach c $codes
    alterparam rate=$r
    alterparam mwcode=$c
    reset
    tran 2p 12n 0 15p
    let supply = v(vbench)[0]
    let half = supply/2
    meas tran ph1_first when v(ph1)=$&half rise=1
    meas tran ph1_second when v(ph1)=$&half rise=2
    meas tran ph1_third when v(ph1)=$&half rise=3
    meas tran mask_up when v(mask)=$&half rise=1
    meas tran mask_down when v(mask)=$&half fall=1
    let after_down = mask_down+300p
    meas tran mask_peak max v(mask) from=$&after_down to=11n
    meas tran stop_up when v(stop)=$&half rise=1
    let ring = ph1_third - ph1_second
    let window = mask_down - mask_up
    let window_half = window/(ring/2)
    let after_first = (mask_down - ph1_first)/(ring/2)
    let stop_after = stop_up - mask_down
    let stop_cycles = stop_after/(ring/3)
    let ring_ghz = 1e-9/ring
    echo "mask_window: $&ring_ghz $c $&window $&window_half $&after_first $&stop_after $&stop_cycles"
    if mask_peak gt half
      echo "mask_window: MASK rose again at $r, code $c"
    end
    destroy all
  end
end

* phase pin load and burst energy at 1.33 GHz, code 10
alterparam rate=1.331e9
alterparam mwcode=2
reset
tran 2p 12n 0 15p
let supply = v(vbench)[0]
let half = supply/2
meas tran edge1 when v(ph1)=$&half rise=2
meas tran edge2 when v(ph2)=$&half rise=2
meas tran edge3 when v(ph3)=$&half rise=2
let from1 = edge1-80p
let to1 = edge1+150p
let from2 = edge2-80p
let to2 = edge2+150p
let from3 = edge3-80p
let to3 = edge3+150p
meas tran charge1 integ i(vprobe1) from=$&from1 to=$&to1
meas tran charge2 integ i(vprobe2) from=$&from2 to=$&to2
meas tran charge3 integ i(vprobe3) from=$&from3 to=$&to3
meas tran burst_charge integ i(vcell) from=1.8n to=11n
meas tran mask_lead trig v(en_fast) val=$&half rise=1 targ v(mask) val=$&half rise=1
meas tran fast_charge integ i(vprobe_fast) from=1.9n to=2.6n
let fast_ff = fast_charge/supply*1e15
echo "mask_window: en_fast pin load $&fast_ff fF"
let mask_lead_ps = mask_lead*1e12
echo "mask_window: MASK rises $&mask_lead_ps ps after en_fast"
let ph1_ff = charge1/supply*1e15
let ph2_ff = charge2/supply*1e15
let ph3_ff = charge3/supply*1e15
let burst_pj = -burst_charge*supply*1e12
echo "mask_window: phase load ph1 $&ph1_ff fF, ph2 $&ph2_ff fF, ph3 $&ph3_ff fF, burst energy $&burst_pj pJ without phase drive"
destroy all

* one burst from the reversed start, then 100 ns of idle
reset
tran 5p 112n 0 50p
let supply = v(vbench)[0]
meas tran idle_current avg i(vcell) from=92n to=112n
let idle_uw = -idle_current*supply*1e6
let worst = 0
foreach n step1 step3 kill stop_pre
  let level = abs(v(xcell.$n)[length(v(xcell.$n))-1])
  if level gt worst
    let worst = level
  end
end
foreach n step0_b step2_b step4_b after_even after_odd
  let level = abs(supply - v(xcell.$n)[length(v(xcell.$n))-1])
  if level gt worst
    let worst = level
  end
end
let node_error_mv = worst*1e3
echo "mask_window: idle $&idle_uw uW, node_error $&node_error_mv mV"
.endc
.end
