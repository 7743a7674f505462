v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply decoupling} -400 -520 0 0 0.2 0.2 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {3 pF each, MIM only so nothing leaks} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {3 pF each, MIM only so nothing leaks} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {3 pF each, MIM only so nothing leaks} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C4 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {3 pF each, MIM only so nothing leaks} 940 -10 0 0 0.2 0.2 {}
