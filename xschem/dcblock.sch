v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC block} -400 -520 0 0 0.2 0.2 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=out}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=rf}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=rf}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=out}
T {0.50 pF, the low end of the range, peaks the network near 4.4 GHz} 40 -10 0 0 0.2 0.2 {}
T {bottom plate on out, so its parasitic adds to the drain and not to the pad} 0 80 0 0 0.2 0.2 {}
