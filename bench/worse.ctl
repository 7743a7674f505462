* worse of the rising and falling edge
* Pasted into a bench deck by tools/paste.tcl after bench/burst.ctl. The deck
* sets edge_error_mhz, edge_bw10_mhz and edge_spur_db, and made the worst_*
* vectors and worst_count = 0 before its first simulation, so that they outlive
* each run's plot.
if worst_count = 0
  let worst_error_mhz = edge_error_mhz
  let worst_bw10_mhz = edge_bw10_mhz
  let worst_spur_db = edge_spur_db
  let worst_vpp = vpp
  let worst_t_half_ns = t_half_ns
  let worst_vgd_max = vgd_max
  let worst_vds_max = vds_max
  let worst_vdd_min = vdd_min
else
  let worst_error_mhz = max(worst_error_mhz, edge_error_mhz)
  let worst_bw10_mhz = min(worst_bw10_mhz, edge_bw10_mhz)
  let worst_spur_db = max(worst_spur_db, edge_spur_db)
  let worst_vpp = min(worst_vpp, vpp)
  let worst_t_half_ns = max(worst_t_half_ns, t_half_ns)
  let worst_vgd_max = max(worst_vgd_max, vgd_max)
  let worst_vds_max = max(worst_vds_max, vds_max)
  let worst_vdd_min = min(worst_vdd_min, vdd_min)
end
let worst_count = worst_count + 1
