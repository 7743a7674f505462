alterparam ccode=@coarse@
alterparam fcode=@fine@
reset
tran 2p 5.5n 0 5p
let spectrum_in = v(rf)
set spectrum_from = 0.5e-9
set spectrum_to = 5.5e-9
*@ spectrum
if $spectrum_good = 1
  echo "whole coarse @coarse@ fine @fine@ peak_hz $spectrum_peak_hz"
else

  * carrier from the second ring period where the spectrum window misses it
  let ring_level = (vecmax(v(xdut.ph1)) + vecmin(v(xdut.ph1))) / 2
  let ring_second = 0
  let ring_third = 0
  meas tran ring_second when v(xdut.ph1)=$&ring_level rise=2
  meas tran ring_third when v(xdut.ph1)=$&ring_level rise=3
  if ring_third > ring_second and ring_second > 0
    let ring_carrier = 3 / (ring_third - ring_second)
    echo "whole coarse @coarse@ fine @fine@ ring_hz $&ring_carrier"
  else
    echo "whole coarse @coarse@ fine @fine@ failed"
    let failed = failed + 1
  end
end
destroy all
