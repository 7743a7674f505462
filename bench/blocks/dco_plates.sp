* dco off capacitor plates
.include hdr.spice
.include ../../build/netlist/dco_ring.spice
.include ../../build/netlist/dco_caps.spice
.include ../../build/netlist/dco_dac.spice
.include ../../build/netlist/predriver.spice
.include ../../build/netlist/decap.spice
.include ../../spice/dco.spice

.param ccode=3 fcode=128
.param ten1=1n burst=4n sleep1=10n sleep2=1u
.param ten2={ten1+burst+sleep1} ten3={ten2+burst+sleep2} tend={ten3+burst+2n}

* supply through 0.5 ohm, with the core decoupling
Vsupply vsupply 0 dc {vdd}
Rsupply vsupply vdd 0.5
Xdecap vdd 0 decap

* three bursts through bench inverters, slow branch 150 ps late
Vfast fastin 0 pwl(0 {vdd} {ten1} {vdd} {ten1+40p} 0 {ten1+burst} 0 {ten1+burst+40p} {vdd}
+ {ten2} {vdd} {ten2+40p} 0 {ten2+burst} 0 {ten2+burst+40p} {vdd}
+ {ten3} {vdd} {ten3+40p} 0 {ten3+burst} 0 {ten3+burst+40p} {vdd})
Vfastb fastbin 0 pwl(0 0 {ten1} 0 {ten1+40p} {vdd} {ten1+burst} {vdd} {ten1+burst+40p} 0
+ {ten2} 0 {ten2+40p} {vdd} {ten2+burst} {vdd} {ten2+burst+40p} 0
+ {ten3} 0 {ten3+40p} {vdd} {ten3+burst} {vdd} {ten3+burst+40p} 0)
Vslow slowin 0 pwl(0 {vdd} {ten1+150p} {vdd} {ten1+190p} 0 {ten1+burst+150p} 0 {ten1+burst+190p} {vdd}
+ {ten2+150p} {vdd} {ten2+190p} 0 {ten2+burst+150p} 0 {ten2+burst+190p} {vdd}
+ {ten3+150p} {vdd} {ten3+190p} 0 {ten3+burst+150p} 0 {ten3+burst+190p} {vdd})
Vslowb slowbin 0 pwl(0 0 {ten1+150p} 0 {ten1+190p} {vdd} {ten1+burst+150p} {vdd} {ten1+burst+190p} 0
+ {ten2+150p} 0 {ten2+190p} {vdd} {ten2+burst+150p} {vdd} {ten2+burst+190p} 0
+ {ten3+150p} 0 {ten3+190p} {vdd} {ten3+burst+150p} {vdd} {ten3+burst+190p} 0)
XPf en_fast fastin vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12
XNf en_fast fastin 0 0 sg13_lv_nmos w=24u l=0.13u ng=6
XPfb en_fast_b fastbin vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12
XNfb en_fast_b fastbin 0 0 sg13_lv_nmos w=24u l=0.13u ng=6
XPs en_slow slowin vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XNs en_slow slowin 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XPsb en_slow_b slowbin vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XNsb en_slow_b slowbin 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

* static codes through 1 kohm
Bc0 c0s 0 v={vdd*(ccode >= 1 ? 1 : 0)}
Bc1 c1s 0 v={vdd*(ccode >= 2 ? 1 : 0)}
Bc2 c2s 0 v={vdd*(ccode >= 3 ? 1 : 0)}
Bc3 c3s 0 v={vdd*(ccode >= 4 ? 1 : 0)}
Bf0 f0s 0 v={vdd*(floor(fcode/1) - 2*floor(fcode/2))}
Bf1 f1s 0 v={vdd*(floor(fcode/2) - 2*floor(fcode/4))}
Bf2 f2s 0 v={vdd*(floor(fcode/4) - 2*floor(fcode/8))}
Bf3 f3s 0 v={vdd*(floor(fcode/8) - 2*floor(fcode/16))}
Bf4 f4s 0 v={vdd*(floor(fcode/16) - 2*floor(fcode/32))}
Bf5 f5s 0 v={vdd*(floor(fcode/32) - 2*floor(fcode/64))}
Bf6 f6s 0 v={vdd*(floor(fcode/64) - 2*floor(fcode/128))}
Bf7 f7s 0 v={vdd*(floor(fcode/128) - 2*floor(fcode/256))}
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rf0 f0s f0 1k
Rf1 f1s f1 1k
Rf2 f2s f2 1k
Rf3 f3s f3 1k
Rf4 f4s f4 1k
Rf5 f5s f5 1k
Rf6 f6s f6 1k
Rf7 f7s f7 1k

* reference current into iref
Iref 0 iref 1u

Xdco vdd 0 en_fast en_fast_b en_slow en_slow_b iref c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7
+ ph1 ph2 ph3 dco

* predriver on the phases, mask and enable held high, slice gates and window loaded
Xpredriver ph1 ph2 ph3 vdd vdd g1 g2 g3 win vdd 0 predriver
Cg1 g1 0 0.2p
Cg2 g2 0 0.2p
Cg3 g3 0 0.2p
Cwin win 0 0.3p

* mask generator clock inputs
Cmask1 ph1 0 10f
Cmask2 ph2 0 10f
Cmask3 ph3 0 10f

.options method=gear reltol=1e-4 noinit
.tran 5p {tend} 0 20p
.save v(ph1) v(en_fast) v(vdd)
+ v(xdco.xcaps.b03) v(xdco.xcaps.b13) v(xdco.xcaps.b23)
+ v(xdco.xcaps.b33) v(xdco.xcaps.b43) v(xdco.xcaps.b53)

.control
set num_threads=1
echo "dco_plates: c=3 f=128, bursts of 4 ns after a 10 ns and a 1 us sleep, unit 3 off on every node"
run

* measure the supply and the burst starts at the en_fast rises
let failed = 0
let vsup = 1e6
meas tran vsup find v(vdd) at=0.9n
let vh = vsup/2
let ten1 = 1e6
let ten2 = 1e6
let ten3 = 1e6
meas tran ten1 when v(en_fast)=$&vh rise=1
meas tran ten2 when v(en_fast)=$&vh rise=2
meas tran ten3 when v(en_fast)=$&vh rise=3
if vsup = 1e6 or ten1 = 1e6 or ten2 = 1e6 or ten3 = 1e6
  echo "burst starts failed"
  echo "failed_measures = 1"
  quit 1
end

* measure the extremes of each off plate and its level at the end of each sleep
set names = ( ring1 ring2 ring3 twin1 twin2 twin3 )
set plates = ( xdco.xcaps.b03 xdco.xcaps.b13 xdco.xcaps.b23 xdco.xcaps.b33 xdco.xcaps.b43 xdco.xcaps.b53 )
let index = 1
foreach name $names
  set plate = $plates[$&index]
  let vmin = 1e6
  let vmax = 1e6
  let vstart = 1e6
  let vshort = 1e6
  let vlong = 1e6
  let tstart = ten1 - 100e-12
  let tshort = ten2 - 100e-12
  let tlong = ten3 - 100e-12
  meas tran vmin min v($plate)
  meas tran vmax max v($plate)
  meas tran vstart find v($plate) at=$&tstart
  meas tran vshort find v($plate) at=$&tshort
  meas tran vlong find v($plate) at=$&tlong
  let results = vector(5)
  let results[0] = vmin
  let results[1] = vmax
  let results[2] = vstart
  let results[3] = vshort
  let results[4] = vlong
  let slot = 0
  foreach figure min max start after_10ns after_1us
    let value = results[slot]
    if value = 1e6
      echo "plate_{$name}_$figure failed"
      let failed = failed + 1
    else
      echo "plate_{$name}_$figure = $&value"
    end
    let slot = slot + 1
  end
  let index = index + 1
end

* measure the first ring period of each burst, ph1 rises 1 to 2
let burst = 1
foreach figure carrier_burst1_mhz carrier_after_10ns_mhz carrier_after_1us_mhz
  let tburst = ten1
  if burst = 2
    let tburst = ten2
  end
  if burst = 3
    let tburst = ten3
  end
  let t1 = 1e6
  let t2 = 1e6
  meas tran t1 when v(ph1)=$&vh rise=1 td=$&tburst
  meas tran t2 when v(ph1)=$&vh rise=2 td=$&tburst
  if t1 < 1e6 and t2 < 1e6 and t2 > t1
    let carrier = 3/(t2 - t1)/1e6
    echo "$figure = $&carrier"
  else
    echo "$figure failed"
    let failed = failed + 1
  end
  let burst = burst + 1
end

* measure the settled carrier of the first burst, ph1 rises 2 to 4
let t2 = 1e6
let t4 = 1e6
meas tran t2 when v(ph1)=$&vh rise=2 td=$&ten1
meas tran t4 when v(ph1)=$&vh rise=4 td=$&ten1
if t2 < 1e6 and t4 < 1e6 and t4 > t2
  let carrier = 6/(t4 - t2)/1e6
  echo "carrier_burst1_settled_mhz = $&carrier"
else
  echo "carrier_burst1_settled_mhz failed"
  let failed = failed + 1
end

* exit non-zero on any failed measure
echo "failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc
.end
