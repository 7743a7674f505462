* code search for one carrier
* Pasted into a bench deck by tools/benches.tcl. The deck sets the vector target
* (Hz) and the variable search_ring (a saved ring phase node) first; the search
* leaves the best code's run as the current plot, with code_c, code_f and the
* spectrum variables of that run.
let best_code = 128
let best_error = 1e12
let coarse_error = 1e12
let coarse_code = 0
let fine_low = 0
let fine_high = 255
let step = 0

* sweep C at mid F, bisect F in the chosen band, then rerun the best code
while step < 14
  if step < 5
    let ccode = step
    let fcode = 128
  else
    let ccode = coarse_code
    let fcode = floor((fine_low + fine_high) / 2)
  end
  if step = 13
    let ccode = floor(best_code / 256)
    let fcode = best_code - 256 * ccode
  end
  alterparam ccode = $&ccode
  alterparam fcode = $&fcode
  reset
  tran 2p 5.5n 0 5p

  let spectrum_in = v(rf)
  set spectrum_from = 0.5e-9
  set spectrum_to = 5.5e-9
*@ spectrum
  let peak = 0
  if $spectrum_good = 1
    let peak = $spectrum_peak_hz
  end

  * carrier from the second ring period, past the start
  let ring_wave = v($search_ring)
  let ring_level = (vecmax(ring_wave) + vecmin(ring_wave)) / 2
  let ring_first = 0
  let ring_second = 0
  meas tran ring_first when ring_wave=ring_level rise=2
  meas tran ring_second when ring_wave=ring_level rise=3
  let ring_carrier = 0
  if ring_second > ring_first
    let ring_carrier = 3 / (ring_second - ring_first)
  end

  * steer by the ring where the spectrum window missed the carrier
  let steer = peak
  let usable = 1
  if ring_carrier > 0
    if abs(peak - ring_carrier) > 0.1 * ring_carrier
      let steer = ring_carrier
      let usable = 0
    end
  end
  if peak = 0
    let usable = 0
  end
  let error = abs(steer - target)
  echo search run $&step c $&ccode f $&fcode peak $&peak ring $&ring_carrier

  * keep the best code seen, on spectra that agree with the ring
  if usable = 1
    if error < best_error
      let best_error = error
      let best_code = 256 * ccode + fcode
    end
  end

  * choose the band, then narrow F
  if step < 5
    if error < coarse_error
      let coarse_error = error
      let coarse_code = ccode
    end
  else
    if steer < target
      let fine_low = fcode
    else
      let fine_high = fcode
    end
  end
  let step = step + 1
end
let code_c = floor(best_code / 256)
let code_f = best_code - 256 * code_c
echo best code c $&code_c f $&code_f
