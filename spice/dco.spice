* dco assembly

.subckt dco vdd vss en_fast en_fast_b en_slow en_slow_b iref c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7
+ ph1 ph2 ph3

* ring, half-scale twins, presets and phase buffers
Xring en_fast en_fast_b ring1 ring2 ring3 twin1 twin2 twin3 tail1 tail2 tail3 tail4 ph1 ph2 ph3 vdd vss
+ dco_ring

* coarse capacitor bank on the ring and twin nodes
Xcaps ring1 ring2 ring3 twin1 twin2 twin3 c0 c1 c2 c3 vss dco_caps

* fine current DAC, three ring tails and one shared twin tail
Xdac iref tail1 tail2 tail3 tail4 f0 f1 f2 f3 f4 f5 f6 f7 vss vdd dco_dac

.ends dco
