* spectrum with no waveform given
* expect failure
B1 a 0 v = sin(2*pi*4e9*time)
R1 a 0 1k
.control
tran 1p 5n 0 1p
set spectrum_from = 0.5e-9
set spectrum_to = 4.5e-9
*@ spectrum
echo spectrum_peak_hz = $spectrum_peak_hz
.endc
.end
