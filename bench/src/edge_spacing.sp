* doorpulse edge spacing, a second data edge soon after the first
.include ../../bench/fixture.sp
.include ../../spice/dco.spice
.include ../../spice/doorpulse.spice

* rising edge at 2 ns, falling edge one spacing later, 100 ps each
.param spacing=1e-9
Vdata datas 0 pwl(0 0 2e-9 0 2.1e-9 {vdd} {2e-9+spacing} {vdd} {2.1e-9+spacing} 0)

.option method=gear reltol=1e-4
.save v(rf) v(vdd) v(xdut.en_fast)

.control
set num_threads=1
let cases = 0
let failed_measures = 0

* run each spacing from idle (ps), the 300 ps case being a glitch
foreach spacing_ps 300 1000 2000 3000 4000 5000 6000 8000
  let spacing_value = $spacing_ps * 1e-12
  alterparam spacing = $&spacing_value
  reset
  destroy all
  tran 5p 30n 0 20p
  let cases = cases + 1

  let last = length(time) - 1
  let stop_time = time[last]
  if stop_time < 29.9e-9
    let failed_measures = failed_measures + 1
    echo edge_spacing: $spacing_ps ps: FAILED, the transient stopped at $&stop_time s
  else
    * group load samples above 0.1 V into bursts split by 0.5 ns of quiet
    let rail = v(vdd)[last]
    let rf_magnitude = abs(v(rf))
    let enable = v(xdut.en_fast)
    let burst_count = 0
    let burst_start = vector(8)
    let burst_end = vector(8)
    let last_loud = 0
    let enable_high = 0
    let enable_rises = 0
    let enable_up = vector(8)
    let enable_down = vector(8)
    let sample = 0
    while sample le last
      let now = time[sample]
      if rf_magnitude[sample] > 0.1
        if burst_count = 0 or now - last_loud > 0.5e-9
          if burst_count < 8
            let burst_start[burst_count] = now
          end
          let burst_count = burst_count + 1
        end
        if burst_count le 8
          let burst_end[burst_count - 1] = now
        end
        let last_loud = now
      end

      * count en_fast rises at half the rail
      if enable_high = 0 and enable[sample] > rail / 2
        let enable_high = 1
        if enable_rises < 8
          let enable_up[enable_rises] = now
        end
        let enable_rises = enable_rises + 1
      end
      if enable_high = 1 and enable[sample] < rail / 2
        let enable_high = 0
        if enable_rises le 8
          let enable_down[enable_rises - 1] = now
        end
      end
      let sample = sample + 1
    end

    * judge the end of the run
    let enable_end_mv = 1000 * enable[last]
    set enable_state = "low"
    if enable[last] > 0.1 * rail
      set enable_state = "STILL HIGH"
    end
    let tail_mv = 1000 * vecmax(rf_magnitude * (time ge 25e-9))
    set load_state = "quiet"
    if tail_mv > 10
      set load_state = "NOT QUIET"
    end
    echo edge_spacing: $spacing_ps ps: $&burst_count bursts
    echo edge_spacing: $spacing_ps ps: en_fast ends at $&enable_end_mv mV: $enable_state
    echo edge_spacing: $spacing_ps ps: load peak over the last 5 ns $&tail_mv mV: $load_state

    * print each burst and EN pulse against the first edge's 50% point
    let burst = 0
    while burst < burst_count and burst < 8
      let number = burst + 1
      let from_ns = (burst_start[burst] - 2.05e-9) * 1e9
      let length_ns = (burst_end[burst] - burst_start[burst]) * 1e9
      echo edge_spacing: $spacing_ps ps: burst $&number starts $&from_ns ns after the first edge and lasts $&length_ns ns
      let burst = burst + 1
    end
    let pulse = 0
    while pulse < enable_rises and pulse < 8
      let number = pulse + 1
      let up_ns = (enable_up[pulse] - 2.05e-9) * 1e9
      if enable_down[pulse] = 0
        echo edge_spacing: $spacing_ps ps: en_fast pulse $&number rises at $&up_ns ns after the first edge and never falls
      else
        let down_ns = (enable_down[pulse] - 2.05e-9) * 1e9
        echo edge_spacing: $spacing_ps ps: en_fast pulse $&number rises at $&up_ns ns and falls at $&down_ns ns after the first edge
      end
      let pulse = pulse + 1
    end
  end
end

echo cases = $&cases
echo failed_measures = $&failed_measures
.endc
.end
