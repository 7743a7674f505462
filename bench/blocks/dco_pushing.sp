* dco supply pushing
.include hdr.spice
.include ../../build/netlist/dco_ring.spice
.include ../../build/netlist/dco_caps.spice
.include ../../build/netlist/dco_dac.spice
.include ../../build/netlist/predriver.spice
.include ../../build/netlist/decap.spice
.include ../../spice/dco.spice

.param ccode=2 fcode=128 ten=1n dvdd=0 tstep=6n tend=6n

* supply through 0.5 ohm, stepped by dvdd at tstep while the ring runs
Vsupply vsupply 0 pwl(0 {vdd} {tstep} {vdd} {tstep+20p} {vdd+dvdd})
Rsupply vsupply vdd 0.5
Xdecap vdd 0 decap

* enable edges through bench inverters, slow branch 150 ps late
Vfast fastin 0 pulse({vdd} 0 {ten} 40p 40p 100n 200n)
Vfastb fastbin 0 pulse(0 {vdd} {ten} 40p 40p 100n 200n)
Vslow slowin 0 pulse({vdd} 0 {ten+150p} 40p 40p 100n 200n)
Vslowb slowbin 0 pulse(0 {vdd} {ten+150p} 40p 40p 100n 200n)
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

* second DAC on its own supply, tails held at 0.4 V
Vprobe vprobe 0 dc {vdd} ac 1
Iprobe 0 piref 1u
Vpt1 pt1 0 0.4
Vpt2 pt2 0 0.4
Vpt3 pt3 0 0.4
Vpt4 pt4 0 0.4
Xprobe piref pt1 pt2 pt3 pt4 f0 f1 f2 f3 f4 f5 f6 f7 0 vprobe dco_dac

.options method=gear reltol=1e-4
.tran 5p {tend} 0 20p
.save v(ph1) v(vdd) v(vprobe) i(vpt1)

.control
set num_threads=1
let target = 3.9936
echo "dco_pushing: code search for $&target GHz, then a supply step during the burst"

* coarse band at mid code, closest to the target
let best = 0
let bestc = 0
foreach c 0 1 2 3 4
  alterparam ccode=$c
  alterparam fcode=128
  reset
  run
  meas tran vsup find v(vdd) at=0.9n
  let vh = vsup/2
  let t2 = -1
  let t6 = -1
  meas tran t2 when v(ph1)=$&vh rise=2
  meas tran t6 when v(ph1)=$&vh rise=6
  if t2 > 0 and t6 > t2
    let carrier = 12/(t6-t2)/1e9
    echo "band c=$c f=128 ghz=$&carrier"
    if abs(carrier - target) < abs(best - target)
      let best = carrier
      let bestc = $c
    end
  end
  destroy all
end
alterparam ccode=$&bestc

* bisect the fine code, the carrier rises with f
let flo = 0
let fhi = 255
while fhi - flo > 1
  let fmid = floor((flo + fhi)/2)
  alterparam fcode=$&fmid
  reset
  run
  meas tran vsup find v(vdd) at=0.9n
  let vh = vsup/2
  let t2 = -1
  let t6 = -1
  meas tran t2 when v(ph1)=$&vh rise=2
  meas tran t6 when v(ph1)=$&vh rise=6
  let carrier = 0
  if t2 > 0 and t6 > t2
    let carrier = 12/(t6-t2)/1e9
  end
  if carrier < target
    let flo = fmid
  else
    let fhi = fmid
  end
  destroy all
end
echo "code c=$&bestc f=$&flo"

* step the supply by 30 mV at 6 ns and compare the carrier before and after
alterparam fcode=$&flo
alterparam dvdd=0.03
alterparam tend=12n
reset
run
meas tran vsup find v(vdd) at=0.9n
let vh = vsup/2
meas tran vlow find v(vdd) at=5.5n
meas tran vhigh find v(vdd) at=11n
let ta = -1
let tb = -1
let tc = -1
let td = -1
meas tran ta when v(ph1)=$&vh rise=1 td=2.5n
meas tran tb when v(ph1)=$&vh rise=4 td=2.5n
meas tran tc when v(ph1)=$&vh rise=1 td=6.5n
meas tran td when v(ph1)=$&vh rise=4 td=6.5n
if ta > 0 and tb > ta and tc > 0 and td > tc
  let before = 9/(tb-ta)/1e9
  let after = 9/(td-tc)/1e9
  let pushing = (after - before)/(vhigh - vlow)
  echo "carrier_before_ghz = $&before"
  echo "carrier_after_ghz = $&after"
  echo "supply_step_mv = $&vhigh $&vlow"
  echo "pushing_ghz_per_v = $&pushing"
else
  echo "pushing_ghz_per_v failed"
end
destroy all

* one fine step above the code, ten periods each with the supply held
alterparam dvdd=0
alterparam tend=10n
let fstep = flo
while fstep <= flo + 1
  alterparam fcode=$&fstep
  reset
  run
  meas tran vsup find v(vdd) at=0.9n
  let vh = vsup/2
  let t2 = -1
  let t12 = -1
  meas tran t2 when v(ph1)=$&vh rise=2
  meas tran t12 when v(ph1)=$&vh rise=12
  if t2 > 0 and t12 > t2
    let carrier = 30/(t12-t2)/1e9
    echo "carrier f=$&fstep ghz=$&carrier"
    if fstep = flo
      set base_ghz = $&carrier
    else
      let step = (carrier - $base_ghz)*1000
      echo "fine_step_mhz = $&step"
    end
  else
    echo "fine_step_mhz failed"
  end
  destroy all
  let fstep = fstep + 1
end

* compare the DAC tail current with a 100 MHz supply change at the code
alterparam fcode=$&flo
reset
op
let idc = -i(vpt1)
let vs = v(vprobe)
set idc_text = "$&idc"
set vs_text = "$&vs"
ac lin 1 100e6 100e6
let tracking = abs(i(vpt1))/$idc_text*$vs_text
echo "pushing_dac_ratio = $&tracking (tail current over supply, 100 MHz, f=$&flo, tail at 0.4 V)"
.endc
.end
