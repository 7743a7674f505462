* dco tuning range
.include hdr.spice
.include ../../build/netlist/dco_ring.spice
.include ../../build/netlist/dco_caps.spice
.include ../../build/netlist/dco_dac.spice
.include ../../build/netlist/predriver.spice
.include ../../build/netlist/decap.spice
.include ../../spice/dco.spice

.param ccode=0 fcode=255 ten=1n toff=100n tend=13n

* supply through 0.5 ohm, with the core decoupling
Vsupply vsupply 0 dc {vdd}
Rsupply vsupply vdd 0.5
Xdecap vdd 0 decap

* enable edges through bench inverters, slow branch 150 ps late
Vfast fastin 0 pulse({vdd} 0 {ten} 40p 40p {toff} 200n)
Vfastb fastbin 0 pulse(0 {vdd} {ten} 40p 40p {toff} 200n)
Vslow slowin 0 pulse({vdd} 0 {ten+150p} 40p 40p {toff} 200n)
Vslowb slowbin 0 pulse(0 {vdd} {ten+150p} 40p 40p {toff} 200n)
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

* supply of the dco alone, metered
Vdco vdd vdd_dco 0
Xdco vdd_dco 0 en_fast en_fast_b en_slow en_slow_b iref c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7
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

.options method=gear reltol=1e-4
.tran 5p {tend} 0 20p
.save v(ph1) v(ph2) v(ph3) v(vdd) v(en_fast) i(vdco)

.control
set num_threads=1
echo "dco_range: carrier is three times the ring rate, from ph1 rises 3 to 7"

* band ends, with the lowest and highest carrier kept for the checks
let fhigh = 0
let flow = 0
let failed = 0
foreach c 0 1 2 3 4
  foreach f 0 255
    alterparam ccode=$c
    alterparam fcode=$f
    reset
    run
    meas tran vsup find v(vdd) at=0.9n
    let vh = vsup/2
    let ten50 = -1
    let t1 = -1
    let t3 = -1
    let t7 = -1
    meas tran ten50 when v(en_fast)=$&vh rise=1
    meas tran t1 when v(ph1)=$&vh rise=1
    meas tran t3 when v(ph1)=$&vh rise=3
    meas tran t7 when v(ph1)=$&vh rise=7
    if t3 > 0 and t7 > t3
      let carrier = 12/(t7-t3)/1e9
      let latency = (t1 - ten50)*1e12
      echo "carrier c=$c f=$f ghz=$&carrier first_ph1_ps=$&latency"
      if $c = 0 and $f = 255
        let fhigh = carrier
      end
      if $c = 4 and $f = 0
        let flow = carrier
      end
    else
      echo "carrier c=$c f=$f failed"
      let failed = failed + 1
    end
    destroy all
  end
end

* required ends of the range
echo "carrier_max_ghz = $&fhigh (c=0, f=255, at least 4.60 at the slow corners)"
echo "carrier_min_ghz = $&flow (c=4, f=0, at most 3.40 at the fast corner)"
echo "failed_cases = $&failed"

* idle after a 4 ns burst, supply current over the last 10 ns
alterparam ccode=2
alterparam fcode=128
alterparam toff=4n
alterparam tend=30n
reset
run
meas tran vsup find v(vdd) at=0.9n
meas tran idle_ua avg i(vdco) from=20n to=30n
meas tran burst_q integ i(vdco) from=1n to=5n
let idle_ua = idle_ua*1e6
let burst_pj = burst_q*vsup*1e12
meas tran ph1_idle find v(ph1) at=29.5n
meas tran ph2_idle find v(ph2) at=29.5n
meas tran ph3_idle find v(ph3) at=29.5n
echo "idle_supply_ua = $&idle_ua (dco supply pin alone, iref enters at its own pin)"
echo "burst_energy_pj = $&burst_pj (dco supply pin, 4 ns burst at c=2 f=128)"
echo "idle_phases_v = $&ph1_idle $&ph2_idle $&ph3_idle"
.endc
.end
