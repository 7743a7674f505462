* code search on an oscillator with a known tuning law
* expect code_c 0 0.1
* expect code_f 249 0.1
.param ccode=2 fcode=128
.param carrier={(3.0e9 + 4e6*fcode) * (1 - 0.08*ccode)}
B1 rf 0 v = (time >= 1n && time <= 3n) ? 0.25*sin(2*pi*carrier*(time-1n) + pi/4) : 0
R1 rf 0 50
B2 ph1 0 v = (time >= 1n && time <= 5.4n && sin(2*pi*carrier/3*(time-1n)) > 0) ? 1 : 0
R2 ph1 0 1k
.control
let target = 3993.6e6
set search_ring = ph1
*@ search
echo code_c = $&code_c
echo code_f = $&code_f
.endc
.end
