* doorpulse model, DAC block run
.include @header@
.include @netlist@

* tails held at the ring's tail level, reference from the bench
.param fcode=0 tail_level=0.3
Vsupply vdd 0 {vdd}
Iref 0 iref 1u
Vtail1 tail1 0 {tail_level}
Vtail2 tail2 0 {tail_level}
Vtail3 tail3 0 {tail_level}
Vtail4 tail4 0 {tail_level}
@fine_codes@
Xdac iref tail1 tail2 tail3 tail4 f0 f1 f2 f3 f4 f5 f6 f7 0 vdd dco_dac

.control
set num_threads=1
foreach code 0 255
  alterparam fcode=$code
  reset
  op
  let tail_mean = abs(i(Vtail1) + i(Vtail2) + i(Vtail3)) / 3
  echo "dac code $code tail_a $&tail_mean"
end
.endc
.end
