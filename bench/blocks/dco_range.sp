* dco tuning range
.include hdr.spice
.include ../../build/netlist/dco_ring.spice
.include ../../build/netlist/dco_caps.spice
.include ../../build/netlist/dco_dac.spice
.include ../../build/netlist/predriver.spice
.include ../../build/netlist/decap.spice
.include ../../spice/dco.spice

.param ccode=0 fcode=255 ten=1n

* supply through 0.5 ohm, with the core decoupling
Vsupply vsupply 0 dc {vdd}
Rsupply vsupply vdd 0.5
Xdecap vdd 0 decap

* enable edges through bench inverters, slow branch 150 ps late
Vfast fastin 0 pulse({vdd} 0 {ten} 40p 40p 100n 200n)
Vfastb fastbin 0 pulse(0 {vdd} {ten} 40p 40p 100n 200n)
Vslow slowin 0 pulse({vdd} 0 {ten+150p} 40p 40p 100n 200n)
Vslowb slowbin 0 pulse(0 {vdd} {ten+150p} 40p 40p 100n 200n)
XPf en_fast fastin vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
XNf en_fast fastin 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
XPfb en_fast_b fastbin vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
XNfb en_fast_b fastbin 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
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

.options method=gear reltol=1e-4
.tran 5p 15n 0 10p
.save v(ph1) v(en_fast) v(vdd)

.control
set num_threads=1
echo "dco_range: carrier is three times the ring rate, from ph1 rises 3 to 13"

* band ends, then single steps at the top of band 0
foreach c 0 1 2 3 4
  foreach f 0 255
    alterparam ccode=$c
    alterparam fcode=$f
    reset
    run
    meas tran vsup find v(vdd) at=0.9n
    let vh = vsup/2
    let t4 = -1
    let t14 = -1
    meas tran t4 when v(ph1)=$&vh rise=3
    meas tran t14 when v(ph1)=$&vh rise=13
    if t4 > 0 and t14 > t4
      let carrier = 30/(t14-t4)/1e9
      echo "carrier c=$c f=$f ghz=$&carrier"
    else
      echo "carrier c=$c f=$f failed"
    end
    destroy all
  end
end
.endc
.end
