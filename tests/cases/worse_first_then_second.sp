* worse of two edges, each figure's worse value split across the edges
* expect error_mhz 12.5 0.01
* expect bw10_mhz 610 0.1
* expect spur_db -18 0.01
* expect vpp 0.52 0.001
* expect t_half_ns 1.04 0.001
* expect vgd_max 1.3 0.001
* expect vds_max 1.7 0.001
* expect vdd_min 1.13 0.001
* expect edges 2 0
R1 a 0 1k
V1 a 0 1
.control
let worst_count = 0
let worst_error_mhz = 0
let worst_bw10_mhz = 0
let worst_spur_db = 0
let worst_vpp = 0
let worst_t_half_ns = 0
let worst_vgd_max = 0
let worst_vds_max = 0
let worst_vdd_min = 0

* first edge
let edge_error_mhz = 12.5
let edge_bw10_mhz = 640
let edge_spur_db = -22
let vpp = 0.52
let t_half_ns = 1.04
let vgd_max = 1.2
let vds_max = 1.7
let vdd_min = 1.15
*@ worse

* second edge
let edge_error_mhz = 3.5
let edge_bw10_mhz = 610
let edge_spur_db = -18
let vpp = 0.61
let t_half_ns = 0.98
let vgd_max = 1.3
let vds_max = 1.5
let vdd_min = 1.13
*@ worse
echo error_mhz = $&worst_error_mhz
echo bw10_mhz = $&worst_bw10_mhz
echo spur_db = $&worst_spur_db
echo vpp = $&worst_vpp
echo t_half_ns = $&worst_t_half_ns
echo vgd_max = $&worst_vgd_max
echo vds_max = $&worst_vds_max
echo vdd_min = $&worst_vdd_min
echo edges = $&worst_count

* run one analysis, which batch mode needs
op
.endc
.end
