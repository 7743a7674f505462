* spectrum of a 4 GHz burst started as a cosine
* expect spectrum_peak_hz 4.0095e9 1e6
* expect spectrum_bw10_hz 737.07e6 2e6
B1 a 0 v = (time >= 1n && time <= 3n) ? sin(2*pi*4e9*(time-1n) + pi/2) : 0
R1 a 0 1k
.control
tran 1p 5n 0 1p
let spectrum_in = v(a)
set spectrum_from = 0.5e-9
set spectrum_to = 4.5e-9
*@ spectrum
echo spectrum_peak_hz = $spectrum_peak_hz
echo spectrum_bw10_hz = $spectrum_bw10_hz
.endc
.end
