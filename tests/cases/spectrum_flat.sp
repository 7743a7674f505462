* spectrum of a load that never moves
* expect failure spectrum not measured
R1 a 0 1k
I1 a 0 0
.control
tran 1p 5n 0 1p
let spectrum_in = v(a)
set spectrum_from = 0.5e-9
set spectrum_to = 4.5e-9
*@ spectrum
if $spectrum_good = 1
  echo spectrum_peak_hz = $spectrum_peak_hz
end
.endc
.end
