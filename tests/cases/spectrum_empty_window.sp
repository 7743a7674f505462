* spectrum over a window past the end of the run
* expect failure spectrum not measured
B1 a 0 v = (time >= 1n && time <= 3n) ? sin(2*pi*4e9*(time-1n) + pi/4) : 0
R1 a 0 1k
.control
tran 1p 5n 0 1p
let spectrum_in = v(a)
set spectrum_from = 6e-9
set spectrum_to = 9e-9
*@ spectrum
if $spectrum_good = 1
  echo spectrum_peak_hz = $spectrum_peak_hz
end
.endc
.end
