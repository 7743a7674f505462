* code search where mid F puts most bands above the spectrum window
* expect error_mhz 0 15
.param ccode=2 fcode=128
.param carrier={(3.2e9 + 34e6*fcode) * (1 - 0.05*ccode)}
B1 rf 0 v = (time >= 1n && time <= 3n) ? 0.25*sin(2*pi*carrier*(time-1n) + pi/4) : 0
R1 rf 0 50
B2 ph1 0 v = (time >= 1n && time <= 5.4n && sin(2*pi*carrier/3*(time-1n)) > 0) ? 1 : 0
R2 ph1 0 1k
.control
let target = 3494.4e6
set search_ring = ph1
*@ search
let error_mhz = abs($spectrum_peak_hz - target) / 1e6
echo error_mhz = $&error_mhz
.endc
.end
