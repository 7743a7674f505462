* doorpulse model, whole transmitter at the test codes
.include @header@
.include @netlist@
.include @root@/bench/fixture.sp
.include @root@/spice/dco.spice
.include @root@/spice/doorpulse.spice

* one rising data edge
Vdata datas 0 pwl(0 0 0.5n 0 0.6n {vdd})

.option method=gear reltol=1e-4 noinit
.save v(rf) v(xdut.ph1)

.control
set num_threads=1
let failed = 0
@runs@
echo "whole failed_runs $&failed"
.endc
.end
