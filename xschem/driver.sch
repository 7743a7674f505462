v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stacked cascode driver} -400 -520 0 0 0.2 0.2 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=out}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=g1}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=g2}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=g3}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=win}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=vss}
T {slice group 1, on while g1 and g2 are both high} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=Mc1 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 -160 0 0 {name=l3 sig_type=std_logic lab=win}
C {lab_pin.sym} 20 -160 0 1 {name=l4 sig_type=std_logic lab=vss}
T {thin-oxide cascode on the shared x, the three carry each slice pulse} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Ma1 l=0.13u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=y1}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {upper device closes the window, 72 + 104 um of gate on each g net} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=Mb1 l=0.13u w=104u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l9 sig_type=std_logic lab=y1}
C {lab_pin.sym} 20 190 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l11 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 160 0 1 {name=l12 sig_type=std_logic lab=vss}
T {source at vss, opens the window and sets the slow current} 60 150 0 0 0.2 0.2 {}
T {slice group 2, on while g2 and g3 are both high} 800 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=Mc2 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 -130 0 1 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 -160 0 0 {name=l19 sig_type=std_logic lab=win}
C {lab_pin.sym} 820 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {thin-oxide cascode on the shared x, the three carry each slice pulse} 860 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Ma2 l=0.13u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 30 0 1 {name=l22 sig_type=std_logic lab=y2}
C {lab_pin.sym} 780 0 0 0 {name=l23 sig_type=std_logic lab=g2}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {upper device closes the window, 72 + 104 um of gate on each g net} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=Mb2 l=0.13u w=104u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l25 sig_type=std_logic lab=y2}
C {lab_pin.sym} 820 190 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 160 0 0 {name=l27 sig_type=std_logic lab=g3}
C {lab_pin.sym} 820 160 0 1 {name=l28 sig_type=std_logic lab=vss}
T {source at vss, opens the window and sets the slow current} 860 150 0 0 0.2 0.2 {}
T {slice group 3, on while g3 and g1 are both high} 1600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -160 0 0 {name=Mc3 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -190 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -130 0 1 {name=l34 sig_type=std_logic lab=x}
C {lab_pin.sym} 1580 -160 0 0 {name=l35 sig_type=std_logic lab=win}
C {lab_pin.sym} 1620 -160 0 1 {name=l36 sig_type=std_logic lab=vss}
T {thin-oxide cascode on the shared x, the three carry each slice pulse} 1660 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Ma3 l=0.13u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 1620 30 0 1 {name=l38 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1580 0 0 0 {name=l39 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1620 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {upper device closes the window, 72 + 104 um of gate on each g net} 1660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=Mb3 l=0.13u w=104u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l41 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1620 190 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 160 0 0 {name=l43 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 160 0 1 {name=l44 sig_type=std_logic lab=vss}
T {source at vss, opens the window and sets the slow current} 1660 150 0 0 0.2 0.2 {}
