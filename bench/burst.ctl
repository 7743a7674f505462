* burst figures
* Pasted into a bench deck by tools/paste.tcl. The deck sets the vectors
* burst_load, burst_data, burst_stress (drain to cascode gate), burst_drain
* (drain to cascode source) and burst_supply, and the variables burst_from and
* burst_to (seconds) first.
meas tran burst_top max burst_load from=$burst_from to=$burst_to
meas tran burst_bottom min burst_load from=$burst_from to=$burst_to
let vpp = burst_top - burst_bottom

* time from the data edge to half the largest excursion
let burst_magnitude = abs(burst_load)
meas tran burst_largest max burst_magnitude from=$burst_from to=$burst_to
let burst_half = burst_largest / 2
meas tran burst_data_top max burst_data from=0 to=$burst_to
meas tran burst_data_bottom min burst_data from=0 to=$burst_to
let burst_data_middle = (burst_data_top + burst_data_bottom) / 2
meas tran burst_edge when burst_data=burst_data_middle cross=1
meas tran burst_rise when burst_magnitude=burst_half rise=1
let t_half_ns = (burst_rise - burst_edge) * 1e9

* cascode stress over the whole run
meas tran burst_stress_top max burst_stress from=0 to=$burst_to
let vgd_max = burst_stress_top
meas tran burst_drain_top max burst_drain from=0 to=$burst_to
let vds_max = burst_drain_top

* supply during the burst
meas tran burst_supply_bottom min burst_supply from=$burst_from to=$burst_to
let vdd_min = burst_supply_bottom
