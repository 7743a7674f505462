* doorpulse model, output network block run
.include @header@
.include @netlist@

* coil, DC block, pad and antenna on the drain, driver off, 1 A AC into out
Lcoil vdd coil 2.5n
Rcoil coil out 6.3
Vsupply vdd 0 {vdd}
Xdriver out 0 0 0 0 0 driver
Xdcblock out rf dcblock
Cpad rf 0 80f
Rantenna rf 0 50
Iprobe 0 out dc 0 ac 1

.control
set num_threads=1
ac lin 1001 1e9 8e9
let gain = abs(v(rf))
let top = vecmax(gain)
let index = 0
while gain[index] < top
  let index = index + 1
end
let centre = frequency[index]
let low = index
while low > 0 and gain[low] > top / sqrt(2)
  let low = low - 1
end
let high = index
while high < 1000 and gain[high] > top / sqrt(2)
  let high = high + 1
end
if low = 0 or high = 1000
  echo "network failed, a -3 dB edge lies outside 1 to 8 GHz"
else
  let width = real(frequency[high] - frequency[low])
  let centre = real(centre)
  let top = real(top)
  echo "network centre_hz $&centre width_hz $&width gain_ohm $&top"
end
.endc
.end
