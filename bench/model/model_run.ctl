let spectrum_in = v(wave@index@)
set spectrum_from = 0.5e-9
set spectrum_to = 5.5e-9
*@ spectrum
if $spectrum_good = 1
  echo "model index @index@ peak_hz $spectrum_peak_hz"
else
  echo "model index @index@ failed"
  let failed = failed + 1
end
