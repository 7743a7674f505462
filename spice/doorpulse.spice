* doorpulse transmitter

.subckt doorpulse vdd vss data c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 mw0 mw1 iref out rf

* edge detector, enable latch, fast and slow EN branches
Xoneshot data stop en_fast en_fast_b en_slow en_slow_b vdd vss oneshot

* ring at a third of the carrier, with its DAC and capacitor bank
Xdco vdd vss en_fast en_fast_b en_slow en_slow_b iref c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7
+ ph1 ph2 ph3 dco

* burst length and STOP
Xmask en_fast en_slow en_slow_b ph1 ph2 ph3 mw0 mw1 mask stop vdd vss mask_generator

* phase gating and cascode window
Xpredriver ph1 ph2 ph3 mask en_fast g1 g2 g3 win vdd vss predriver

* stacked cascode driver, drain on out
Xdriver out g1 g2 g3 win vss driver

* on-chip DC block to the pad
Xdcblock out rf dcblock

* supply decoupling
Xdecap vdd vss decap

.ends doorpulse
