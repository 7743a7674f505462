* doorpulse model, capacitor bank block run
.include @header@
.include @netlist@

* ring1 at mid supply with a 1 V AC probe, the other nodes at their rest levels
.param ccode=0
Vring1 ring1 0 dc {vdd/2} ac 1
Vring2 ring2 0 0
Vring3 ring3 0 {vdd}
Vtwin1 twin1 0 0
Vtwin2 twin2 0 0
Vtwin3 twin3 0 {vdd}
@coarse_codes@
Xcaps ring1 ring2 ring3 twin1 twin2 twin3 c0 c1 c2 c3 0 dco_caps

.control
set num_threads=1
foreach code 0 4
  alterparam ccode=$code
  reset
  ac lin 1 1e9 1e9
  let node_f = abs(imag(i(Vring1))) / (2 * pi * 1e9)
  echo "caps code $code node_f $&node_f"
end
.endc
.end
