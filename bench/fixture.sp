* doorpulse bench surroundings

* supply through 0.5 ohm, ripple off unless a bench sets ripple_vpp
.param ripple_vpp=0 ripple_deg=0 ripple_delay=0
Vsupply vsupply 0 dc {vdd} sin({vdd} {ripple_vpp/2} 100e6 {ripple_delay} 0 {ripple_deg})
Rsupply vsupply vdd 0.5

* static codes through 1 kohm
.param ccode=2 fcode=128 mwcode=2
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
Bmw0 mw0s 0 v={vdd*(floor(mwcode/1) - 2*floor(mwcode/2))}
Bmw1 mw1s 0 v={vdd*(floor(mwcode/2) - 2*floor(mwcode/4))}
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
Rmw0 mw0s mw0 1k
Rmw1 mw1s mw1 1k

* data through 100 ohm, the deck drives datas
Rdata datas data 100

* reference current into iref
Iref 0 iref 1u

* lumped coil, pad capacitance and antenna
Lcoil vdd coil 2.5n
Rcoil coil out 6.3
Cpad rf 0 80f
Rantenna rf 0 50

Xdut vdd 0 data c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 mw0 mw1 iref out rf doorpulse

* hold the enable latch and the ring phases at their idle levels for the operating point
* The operating point of the whole transmitter does not converge from a free start, so the
* latch state is anchored here. The transient releases these nodes at its first step.
.ic v(xdut.en_fast)=0 v(xdut.en_fast_b)={vdd} v(xdut.en_slow)=0 v(xdut.en_slow_b)={vdd}
+ v(xdut.stop)=0 v(xdut.mask)=0 v(xdut.xoneshot.latch)=0 v(xdut.xoneshot.latch_b)={vdd}
+ v(xdut.ph1)=0 v(xdut.ph2)=0 v(xdut.ph3)={vdd}
