* spectrum of one burst
* Pasted into each bench deck by tools/benches.tcl. The deck sets the vector
* spectrum_in and the variables spectrum_from and spectrum_to (seconds) first.
set numdgt = 12
set spectrum_good = 0
set spectrum_source = $curplot

* resample the window on a uniform grid
linearize spectrum_in
set spectrum_linear = $curplot
let spectrum_count = length(time)
let spectrum_first = floor(spectrum_count * mean(time lt $spectrum_from))
let spectrum_last = floor(spectrum_count * mean(time le $spectrum_to)) - 1
if spectrum_last - spectrum_first < 20
  echo spectrum not measured, the window $spectrum_from to $spectrum_to holds too few samples
else
  let spectrum_time = time[spectrum_first, spectrum_last]
  let spectrum_wave = spectrum_in[spectrum_first, spectrum_last]

  * transform from 2.5 to 6 GHz in 1 MHz steps
  let spectrum_freq = 2.5e9 + 1e6 * vector(3501)
  let spectrum_power = vector(3501)
  let spectrum_index = 0
  while spectrum_index < 3501
    let spectrum_omega = 2 * pi * spectrum_freq[spectrum_index]
    let spectrum_real = mean(spectrum_wave * cos(spectrum_omega * spectrum_time))
    let spectrum_imag = mean(spectrum_wave * sin(spectrum_omega * spectrum_time))
    let spectrum_power[spectrum_index] = spectrum_real^2 + spectrum_imag^2
    let spectrum_index = spectrum_index + 1
  end

  * find the peak
  let spectrum_top = vecmax(spectrum_power)
  let spectrum_peak = 0
  while spectrum_power[spectrum_peak] < spectrum_top
    let spectrum_peak = spectrum_peak + 1
  end
  let spectrum_floor = spectrum_top / 10

  * walk down to the -10 dB edges
  let spectrum_low = spectrum_peak
  while spectrum_low > 0 and spectrum_power[spectrum_low] ge spectrum_floor
    let spectrum_low = spectrum_low - 1
  end
  let spectrum_high = spectrum_peak
  while spectrum_high < 3500 and spectrum_power[spectrum_high] ge spectrum_floor
    let spectrum_high = spectrum_high + 1
  end

  if spectrum_top le 0
    echo spectrum not measured, the window holds no signal
  else
    if spectrum_power[spectrum_low] ge spectrum_floor or spectrum_power[spectrum_high] ge spectrum_floor
      echo spectrum not measured, a -10 dB edge lies outside 2.5 to 6 GHz
    else
      * interpolate each edge in power
      let spectrum_below = spectrum_power[spectrum_low]
      let spectrum_above = spectrum_power[spectrum_low + 1]
      let spectrum_edge_low = spectrum_freq[spectrum_low] + 1e6 * (spectrum_floor - spectrum_below) / (spectrum_above - spectrum_below)
      let spectrum_below = spectrum_power[spectrum_high]
      let spectrum_above = spectrum_power[spectrum_high - 1]
      let spectrum_edge_high = spectrum_freq[spectrum_high] - 1e6 * (spectrum_floor - spectrum_below) / (spectrum_above - spectrum_below)

      * take the larger line at one and two thirds of the peak
      let spectrum_omega = 2 * pi * spectrum_freq[spectrum_peak] / 3
      let spectrum_third = mean(spectrum_wave * cos(spectrum_omega * spectrum_time))^2 + mean(spectrum_wave * sin(spectrum_omega * spectrum_time))^2
      let spectrum_omega = 2 * spectrum_omega
      let spectrum_two_thirds = mean(spectrum_wave * cos(spectrum_omega * spectrum_time))^2 + mean(spectrum_wave * sin(spectrum_omega * spectrum_time))^2
      let spectrum_spur = spectrum_third
      if spectrum_two_thirds > spectrum_third
        let spectrum_spur = spectrum_two_thirds
      end

      let spectrum_peak_value = spectrum_freq[spectrum_peak]
      let spectrum_bw10_value = spectrum_edge_high - spectrum_edge_low
      let spectrum_spur_value = 10 * log10(spectrum_spur / spectrum_top + 1e-30)
      set spectrum_peak_hz = "$&spectrum_peak_value"
      set spectrum_bw10_hz = "$&spectrum_bw10_value"
      set spectrum_spur_db = "$&spectrum_spur_value"
      set spectrum_good = 1
    end
  end
end

* return to the simulation's plot
setplot $spectrum_source
destroy $spectrum_linear
