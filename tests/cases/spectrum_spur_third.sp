* spurs with the larger line at a third of the carrier
* expect spectrum_spur_db -8.98 0.5
B1 a 0 v = (time >= 1n && time <= 3n) ? sin(2*pi*4e9*(time-1n) + pi/4) + 0.3*sin(2*pi*4e9/3*(time-1n) + pi/4) + 0.1*sin(2*pi*8e9/3*(time-1n) + pi/4) : 0
R1 a 0 1k
.control
tran 1p 5n 0 1p
let spectrum_in = v(a)
set spectrum_from = 0.5e-9
set spectrum_to = 4.5e-9
*@ spectrum
echo spectrum_spur_db = $spectrum_spur_db
.endc
.end
