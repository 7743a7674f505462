* doorpulse function, three data edges
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../spice/doorpulse.spice

* data edges 25 ns apart, 100 ps each
Vdata datas 0 pwl(0 0 2n 0 2.1n {vdd} 27n {vdd} 27.1n 0 52n 0 52.1n {vdd})

.option method=gear reltol=1e-4
.save v(rf)

.control
set num_threads=1
tran 5p 77n 0 20p

* count bursts that start and end inside their slot
let pulses = 0
let slot = 0
while slot < 3
  let start = 2e-9 + 25e-9 * slot
  let quiet_from = start + 10e-9
  let quiet_to = start + 25e-9
  let burst = -1
  let tail = 1
  meas tran burst max v(rf) from=$&start to=$&quiet_from
  meas tran tail max v(rf) from=$&quiet_from to=$&quiet_to
  if burst > 0.1 and tail < 0.1
    let pulses = pulses + 1
  end
  echo slot $&slot peak $&burst after $&tail
  let slot = slot + 1
end
echo pulses = $&pulses
.endc
.end
