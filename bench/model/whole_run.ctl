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
  echo "whole coarse @coarse@ fine @fine@ failed"
  let failed = failed + 1
end
destroy all
