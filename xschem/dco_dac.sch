v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine tuning current DAC, three equal tails from one reference} -400 -560 0 0 0.2 0.2 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=tail1}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=tail2}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=tail3}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=tail4}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=f0}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=f1}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=f2}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=f3}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=f4}
C {ipin.sym} -400 -180 0 0 {name=p11 lab=f5}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=f6}
C {ipin.sym} -400 -140 0 0 {name=p13 lab=f7}
C {iopin.sym} -400 -120 0 0 {name=p14 lab=vss}
C {iopin.sym} -400 -100 0 0 {name=p15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=Mref l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 1 uA sets vbias in strong inversion} -140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 300 0 0 {name=Cbias model=cap_cmim w=9.8u l=9.8u m=1 spiceprefix=X}
C {lab_pin.sym} -200 270 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} -200 330 0 0 {name=l6 sig_type=std_logic lab=vss}
T {holds the bias against tail kickback, about 1 pF on the bias with Cpush and the tail gates} -160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 450 0 0 {name=Cpush model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -200 420 0 0 {name=l281 sig_type=std_logic lab=iref}
C {lab_pin.sym} -200 480 0 0 {name=l282 sig_type=std_logic lab=vdd}
T {couples 0.15 of a supply change above 1 MHz onto the bias, so the tail current follows VDD within a burst} -160 440 0 0 0.2 0.2 {}
C {capa.sym} -200 600 0 0 {name=Cwb m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -200 570 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} -200 630 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bias route to three tails} -160 590 0 0 0.2 0.2 {}
T {tail1} 400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mbase1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {base unit, sets the bottom of each band} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=Ms10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l13 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1120 230 0 1 {name=l14 sig_type=std_logic lab=u10}
C {lab_pin.sym} 1080 200 0 0 {name=l15 sig_type=std_logic lab=f0}
C {lab_pin.sym} 1120 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {bit switch, small drain on the tail} 1160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Mu10 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l17 sig_type=std_logic lab=u10}
C {lab_pin.sym} 1620 230 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {bit 0, weight 1} 1660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 370 0 0 {name=Ms11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 340 0 1 {name=l21 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1120 400 0 1 {name=l22 sig_type=std_logic lab=u11}
C {lab_pin.sym} 1080 370 0 0 {name=l23 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1120 370 0 1 {name=l24 sig_type=std_logic lab=vss}
T {bit switch} 1160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 370 0 0 {name=Mu11 l=0.5u w=0.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 340 0 1 {name=l25 sig_type=std_logic lab=u11}
C {lab_pin.sym} 1620 400 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 370 0 0 {name=l27 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 370 0 1 {name=l28 sig_type=std_logic lab=vss}
T {bit 1, weight 2} 1660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 540 0 0 {name=Ms12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 510 0 1 {name=l29 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1120 570 0 1 {name=l30 sig_type=std_logic lab=u12}
C {lab_pin.sym} 1080 540 0 0 {name=l31 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1120 540 0 1 {name=l32 sig_type=std_logic lab=vss}
T {bit switch} 1160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 540 0 0 {name=Mu12 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 1 {name=l33 sig_type=std_logic lab=u12}
C {lab_pin.sym} 1620 570 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 540 0 0 {name=l35 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 540 0 1 {name=l36 sig_type=std_logic lab=vss}
T {bit 2, weight 4} 1660 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 710 0 0 {name=Ms13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 680 0 1 {name=l37 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1120 740 0 1 {name=l38 sig_type=std_logic lab=u13}
C {lab_pin.sym} 1080 710 0 0 {name=l39 sig_type=std_logic lab=f3}
C {lab_pin.sym} 1120 710 0 1 {name=l40 sig_type=std_logic lab=vss}
T {bit switch} 1160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 710 0 0 {name=Mu13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 680 0 1 {name=l41 sig_type=std_logic lab=u13}
C {lab_pin.sym} 1620 740 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 710 0 0 {name=l43 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 710 0 1 {name=l44 sig_type=std_logic lab=vss}
T {bit 3, weight 8} 1660 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 880 0 0 {name=Ms14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 850 0 1 {name=l45 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1120 910 0 1 {name=l46 sig_type=std_logic lab=u14}
C {lab_pin.sym} 1080 880 0 0 {name=l47 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1120 880 0 1 {name=l48 sig_type=std_logic lab=vss}
T {bit switch} 1160 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=Mu14 l=0.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l49 sig_type=std_logic lab=u14}
C {lab_pin.sym} 1620 910 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 880 0 0 {name=l51 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 880 0 1 {name=l52 sig_type=std_logic lab=vss}
T {bit 4, weight 16} 1660 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1050 0 0 {name=Ms15 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1020 0 1 {name=l53 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1120 1080 0 1 {name=l54 sig_type=std_logic lab=u15}
C {lab_pin.sym} 1080 1050 0 0 {name=l55 sig_type=std_logic lab=f5}
C {lab_pin.sym} 1120 1050 0 1 {name=l56 sig_type=std_logic lab=vss}
T {bit switch} 1160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1050 0 0 {name=Mu15 l=0.5u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1020 0 1 {name=l57 sig_type=std_logic lab=u15}
C {lab_pin.sym} 1620 1080 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1050 0 0 {name=l59 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 1050 0 1 {name=l60 sig_type=std_logic lab=vss}
T {bit 5, weight 32} 1660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1220 0 0 {name=Ms16 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1190 0 1 {name=l61 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1120 1250 0 1 {name=l62 sig_type=std_logic lab=u16}
C {lab_pin.sym} 1080 1220 0 0 {name=l63 sig_type=std_logic lab=f6}
C {lab_pin.sym} 1120 1220 0 1 {name=l64 sig_type=std_logic lab=vss}
T {bit switch} 1160 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1220 0 0 {name=Mu16 l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1190 0 1 {name=l65 sig_type=std_logic lab=u16}
C {lab_pin.sym} 1620 1250 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1220 0 0 {name=l67 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 1220 0 1 {name=l68 sig_type=std_logic lab=vss}
T {bit 6, weight 64} 1660 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1390 0 0 {name=Ms17 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1360 0 1 {name=l69 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1120 1420 0 1 {name=l70 sig_type=std_logic lab=u17}
C {lab_pin.sym} 1080 1390 0 0 {name=l71 sig_type=std_logic lab=f7}
C {lab_pin.sym} 1120 1390 0 1 {name=l72 sig_type=std_logic lab=vss}
T {bit switch} 1160 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1390 0 0 {name=Mu17 l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1360 0 1 {name=l73 sig_type=std_logic lab=u17}
C {lab_pin.sym} 1620 1420 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1390 0 0 {name=l75 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 1390 0 1 {name=l76 sig_type=std_logic lab=vss}
T {bit 7, weight 128} 1660 1380 0 0 0.2 0.2 {}
T {tail2} 2400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=Mbase2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l77 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 2420 30 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l79 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2420 0 0 1 {name=l80 sig_type=std_logic lab=vss}
T {base unit, sets the bottom of each band} 2460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 200 0 0 {name=Ms20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 170 0 1 {name=l81 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 3120 230 0 1 {name=l82 sig_type=std_logic lab=u20}
C {lab_pin.sym} 3080 200 0 0 {name=l83 sig_type=std_logic lab=f0}
C {lab_pin.sym} 3120 200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {bit switch, small drain on the tail} 3160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=Mu20 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l85 sig_type=std_logic lab=u20}
C {lab_pin.sym} 3620 230 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 200 0 0 {name=l87 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3620 200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {bit 0, weight 1} 3660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 370 0 0 {name=Ms21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 340 0 1 {name=l89 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 3120 400 0 1 {name=l90 sig_type=std_logic lab=u21}
C {lab_pin.sym} 3080 370 0 0 {name=l91 sig_type=std_logic lab=f1}
C {lab_pin.sym} 3120 370 0 1 {name=l92 sig_type=std_logic lab=vss}
T {bit switch} 3160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 370 0 0 {name=Mu21 l=0.5u w=0.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 340 0 1 {name=l93 sig_type=std_logic lab=u21}
C {lab_pin.sym} 3620 400 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 370 0 0 {name=l95 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3620 370 0 1 {name=l96 sig_type=std_logic lab=vss}
T {bit 1, weight 2} 3660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 540 0 0 {name=Ms22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 510 0 1 {name=l97 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 3120 570 0 1 {name=l98 sig_type=std_logic lab=u22}
C {lab_pin.sym} 3080 540 0 0 {name=l99 sig_type=std_logic lab=f2}
C {lab_pin.sym} 3120 540 0 1 {name=l100 sig_type=std_logic lab=vss}
T {bit switch} 3160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 540 0 0 {name=Mu22 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 510 0 1 {name=l101 sig_type=std_logic lab=u22}
C {lab_pin.sym} 3620 570 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 540 0 0 {name=l103 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3620 540 0 1 {name=l104 sig_type=std_logic lab=vss}
T {bit 2, weight 4} 3660 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 710 0 0 {name=Ms23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 680 0 1 {name=l105 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 3120 740 0 1 {name=l106 sig_type=std_logic lab=u23}
C {lab_pin.sym} 3080 710 0 0 {name=l107 sig_type=std_logic lab=f3}
C {lab_pin.sym} 3120 710 0 1 {name=l108 sig_type=std_logic lab=vss}
T {bit switch} 3160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 710 0 0 {name=Mu23 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 680 0 1 {name=l109 sig_type=std_logic lab=u23}
C {lab_pin.sym} 3620 740 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 710 0 0 {name=l111 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3620 710 0 1 {name=l112 sig_type=std_logic lab=vss}
T {bit 3, weight 8} 3660 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 880 0 0 {name=Ms24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 850 0 1 {name=l113 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 3120 910 0 1 {name=l114 sig_type=std_logic lab=u24}
C {lab_pin.sym} 3080 880 0 0 {name=l115 sig_type=std_logic lab=f4}
C {lab_pin.sym} 3120 880 0 1 {name=l116 sig_type=std_logic lab=vss}
T {bit switch} 3160 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 880 0 0 {name=Mu24 l=0.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 850 0 1 {name=l117 sig_type=std_logic lab=u24}
C {lab_pin.sym} 3620 910 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 880 0 0 {name=l119 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3620 880 0 1 {name=l120 sig_type=std_logic lab=vss}
T {bit 4, weight 16} 3660 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1050 0 0 {name=Ms25 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1020 0 1 {name=l121 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 3120 1080 0 1 {name=l122 sig_type=std_logic lab=u25}
C {lab_pin.sym} 3080 1050 0 0 {name=l123 sig_type=std_logic lab=f5}
C {lab_pin.sym} 3120 1050 0 1 {name=l124 sig_type=std_logic lab=vss}
T {bit switch} 3160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1050 0 0 {name=Mu25 l=0.5u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1020 0 1 {name=l125 sig_type=std_logic lab=u25}
C {lab_pin.sym} 3620 1080 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 1050 0 0 {name=l127 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3620 1050 0 1 {name=l128 sig_type=std_logic lab=vss}
T {bit 5, weight 32} 3660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1220 0 0 {name=Ms26 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1190 0 1 {name=l129 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 3120 1250 0 1 {name=l130 sig_type=std_logic lab=u26}
C {lab_pin.sym} 3080 1220 0 0 {name=l131 sig_type=std_logic lab=f6}
C {lab_pin.sym} 3120 1220 0 1 {name=l132 sig_type=std_logic lab=vss}
T {bit switch} 3160 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1220 0 0 {name=Mu26 l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1190 0 1 {name=l133 sig_type=std_logic lab=u26}
C {lab_pin.sym} 3620 1250 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 1220 0 0 {name=l135 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3620 1220 0 1 {name=l136 sig_type=std_logic lab=vss}
T {bit 6, weight 64} 3660 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1390 0 0 {name=Ms27 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1360 0 1 {name=l137 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 3120 1420 0 1 {name=l138 sig_type=std_logic lab=u27}
C {lab_pin.sym} 3080 1390 0 0 {name=l139 sig_type=std_logic lab=f7}
C {lab_pin.sym} 3120 1390 0 1 {name=l140 sig_type=std_logic lab=vss}
T {bit switch} 3160 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1390 0 0 {name=Mu27 l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1360 0 1 {name=l141 sig_type=std_logic lab=u27}
C {lab_pin.sym} 3620 1420 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 1390 0 0 {name=l143 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3620 1390 0 1 {name=l144 sig_type=std_logic lab=vss}
T {bit 7, weight 128} 3660 1380 0 0 0.2 0.2 {}
T {tail3} 4400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=Mbase3 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l145 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 4420 30 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 0 0 0 {name=l147 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4420 0 0 1 {name=l148 sig_type=std_logic lab=vss}
T {base unit, sets the bottom of each band} 4460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 200 0 0 {name=Ms30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 170 0 1 {name=l149 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 5120 230 0 1 {name=l150 sig_type=std_logic lab=u30}
C {lab_pin.sym} 5080 200 0 0 {name=l151 sig_type=std_logic lab=f0}
C {lab_pin.sym} 5120 200 0 1 {name=l152 sig_type=std_logic lab=vss}
T {bit switch, small drain on the tail} 5160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 200 0 0 {name=Mu30 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 170 0 1 {name=l153 sig_type=std_logic lab=u30}
C {lab_pin.sym} 5620 230 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 200 0 0 {name=l155 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5620 200 0 1 {name=l156 sig_type=std_logic lab=vss}
T {bit 0, weight 1} 5660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 370 0 0 {name=Ms31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 340 0 1 {name=l157 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 5120 400 0 1 {name=l158 sig_type=std_logic lab=u31}
C {lab_pin.sym} 5080 370 0 0 {name=l159 sig_type=std_logic lab=f1}
C {lab_pin.sym} 5120 370 0 1 {name=l160 sig_type=std_logic lab=vss}
T {bit switch} 5160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 370 0 0 {name=Mu31 l=0.5u w=0.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 340 0 1 {name=l161 sig_type=std_logic lab=u31}
C {lab_pin.sym} 5620 400 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 370 0 0 {name=l163 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5620 370 0 1 {name=l164 sig_type=std_logic lab=vss}
T {bit 1, weight 2} 5660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 540 0 0 {name=Ms32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 510 0 1 {name=l165 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 5120 570 0 1 {name=l166 sig_type=std_logic lab=u32}
C {lab_pin.sym} 5080 540 0 0 {name=l167 sig_type=std_logic lab=f2}
C {lab_pin.sym} 5120 540 0 1 {name=l168 sig_type=std_logic lab=vss}
T {bit switch} 5160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 540 0 0 {name=Mu32 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 510 0 1 {name=l169 sig_type=std_logic lab=u32}
C {lab_pin.sym} 5620 570 0 1 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 540 0 0 {name=l171 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5620 540 0 1 {name=l172 sig_type=std_logic lab=vss}
T {bit 2, weight 4} 5660 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 710 0 0 {name=Ms33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 680 0 1 {name=l173 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 5120 740 0 1 {name=l174 sig_type=std_logic lab=u33}
C {lab_pin.sym} 5080 710 0 0 {name=l175 sig_type=std_logic lab=f3}
C {lab_pin.sym} 5120 710 0 1 {name=l176 sig_type=std_logic lab=vss}
T {bit switch} 5160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 710 0 0 {name=Mu33 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 680 0 1 {name=l177 sig_type=std_logic lab=u33}
C {lab_pin.sym} 5620 740 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 710 0 0 {name=l179 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5620 710 0 1 {name=l180 sig_type=std_logic lab=vss}
T {bit 3, weight 8} 5660 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 880 0 0 {name=Ms34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 850 0 1 {name=l181 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 5120 910 0 1 {name=l182 sig_type=std_logic lab=u34}
C {lab_pin.sym} 5080 880 0 0 {name=l183 sig_type=std_logic lab=f4}
C {lab_pin.sym} 5120 880 0 1 {name=l184 sig_type=std_logic lab=vss}
T {bit switch} 5160 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 880 0 0 {name=Mu34 l=0.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 850 0 1 {name=l185 sig_type=std_logic lab=u34}
C {lab_pin.sym} 5620 910 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 880 0 0 {name=l187 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5620 880 0 1 {name=l188 sig_type=std_logic lab=vss}
T {bit 4, weight 16} 5660 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1050 0 0 {name=Ms35 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1020 0 1 {name=l189 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 5120 1080 0 1 {name=l190 sig_type=std_logic lab=u35}
C {lab_pin.sym} 5080 1050 0 0 {name=l191 sig_type=std_logic lab=f5}
C {lab_pin.sym} 5120 1050 0 1 {name=l192 sig_type=std_logic lab=vss}
T {bit switch} 5160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1050 0 0 {name=Mu35 l=0.5u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1020 0 1 {name=l193 sig_type=std_logic lab=u35}
C {lab_pin.sym} 5620 1080 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 1050 0 0 {name=l195 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5620 1050 0 1 {name=l196 sig_type=std_logic lab=vss}
T {bit 5, weight 32} 5660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1220 0 0 {name=Ms36 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1190 0 1 {name=l197 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 5120 1250 0 1 {name=l198 sig_type=std_logic lab=u36}
C {lab_pin.sym} 5080 1220 0 0 {name=l199 sig_type=std_logic lab=f6}
C {lab_pin.sym} 5120 1220 0 1 {name=l200 sig_type=std_logic lab=vss}
T {bit switch} 5160 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1220 0 0 {name=Mu36 l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1190 0 1 {name=l201 sig_type=std_logic lab=u36}
C {lab_pin.sym} 5620 1250 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 1220 0 0 {name=l203 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5620 1220 0 1 {name=l204 sig_type=std_logic lab=vss}
T {bit 6, weight 64} 5660 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1390 0 0 {name=Ms37 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1360 0 1 {name=l205 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 5120 1420 0 1 {name=l206 sig_type=std_logic lab=u37}
C {lab_pin.sym} 5080 1390 0 0 {name=l207 sig_type=std_logic lab=f7}
C {lab_pin.sym} 5120 1390 0 1 {name=l208 sig_type=std_logic lab=vss}
T {bit switch} 5160 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1390 0 0 {name=Mu37 l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1360 0 1 {name=l209 sig_type=std_logic lab=u37}
C {lab_pin.sym} 5620 1420 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 1390 0 0 {name=l211 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5620 1390 0 1 {name=l212 sig_type=std_logic lab=vss}
T {bit 7, weight 128} 5660 1380 0 0 0.2 0.2 {}
T {tail4} 6400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 0 0 0 {name=Mbase4 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 -30 0 1 {name=l213 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 6420 30 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6380 0 0 0 {name=l215 sig_type=std_logic lab=iref}
C {lab_pin.sym} 6420 0 0 1 {name=l216 sig_type=std_logic lab=vss}
T {base unit, sets the bottom of each band} 6460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 200 0 0 {name=Ms40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 170 0 1 {name=l217 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 7120 230 0 1 {name=l218 sig_type=std_logic lab=u40}
C {lab_pin.sym} 7080 200 0 0 {name=l219 sig_type=std_logic lab=f0}
C {lab_pin.sym} 7120 200 0 1 {name=l220 sig_type=std_logic lab=vss}
T {bit switch, small drain on the tail} 7160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 200 0 0 {name=Mu40 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 170 0 1 {name=l221 sig_type=std_logic lab=u40}
C {lab_pin.sym} 7620 230 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7580 200 0 0 {name=l223 sig_type=std_logic lab=iref}
C {lab_pin.sym} 7620 200 0 1 {name=l224 sig_type=std_logic lab=vss}
T {bit 0, weight 1} 7660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 370 0 0 {name=Ms41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 340 0 1 {name=l225 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 7120 400 0 1 {name=l226 sig_type=std_logic lab=u41}
C {lab_pin.sym} 7080 370 0 0 {name=l227 sig_type=std_logic lab=f1}
C {lab_pin.sym} 7120 370 0 1 {name=l228 sig_type=std_logic lab=vss}
T {bit switch} 7160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 370 0 0 {name=Mu41 l=0.5u w=0.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 340 0 1 {name=l229 sig_type=std_logic lab=u41}
C {lab_pin.sym} 7620 400 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7580 370 0 0 {name=l231 sig_type=std_logic lab=iref}
C {lab_pin.sym} 7620 370 0 1 {name=l232 sig_type=std_logic lab=vss}
T {bit 1, weight 2} 7660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 540 0 0 {name=Ms42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 510 0 1 {name=l233 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 7120 570 0 1 {name=l234 sig_type=std_logic lab=u42}
C {lab_pin.sym} 7080 540 0 0 {name=l235 sig_type=std_logic lab=f2}
C {lab_pin.sym} 7120 540 0 1 {name=l236 sig_type=std_logic lab=vss}
T {bit switch} 7160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 540 0 0 {name=Mu42 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 510 0 1 {name=l237 sig_type=std_logic lab=u42}
C {lab_pin.sym} 7620 570 0 1 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7580 540 0 0 {name=l239 sig_type=std_logic lab=iref}
C {lab_pin.sym} 7620 540 0 1 {name=l240 sig_type=std_logic lab=vss}
T {bit 2, weight 4} 7660 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 710 0 0 {name=Ms43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 680 0 1 {name=l241 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 7120 740 0 1 {name=l242 sig_type=std_logic lab=u43}
C {lab_pin.sym} 7080 710 0 0 {name=l243 sig_type=std_logic lab=f3}
C {lab_pin.sym} 7120 710 0 1 {name=l244 sig_type=std_logic lab=vss}
T {bit switch} 7160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 710 0 0 {name=Mu43 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 680 0 1 {name=l245 sig_type=std_logic lab=u43}
C {lab_pin.sym} 7620 740 0 1 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7580 710 0 0 {name=l247 sig_type=std_logic lab=iref}
C {lab_pin.sym} 7620 710 0 1 {name=l248 sig_type=std_logic lab=vss}
T {bit 3, weight 8} 7660 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 880 0 0 {name=Ms44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 850 0 1 {name=l249 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 7120 910 0 1 {name=l250 sig_type=std_logic lab=u44}
C {lab_pin.sym} 7080 880 0 0 {name=l251 sig_type=std_logic lab=f4}
C {lab_pin.sym} 7120 880 0 1 {name=l252 sig_type=std_logic lab=vss}
T {bit switch} 7160 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 880 0 0 {name=Mu44 l=0.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 850 0 1 {name=l253 sig_type=std_logic lab=u44}
C {lab_pin.sym} 7620 910 0 1 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7580 880 0 0 {name=l255 sig_type=std_logic lab=iref}
C {lab_pin.sym} 7620 880 0 1 {name=l256 sig_type=std_logic lab=vss}
T {bit 4, weight 16} 7660 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 1050 0 0 {name=Ms45 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 1020 0 1 {name=l257 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 7120 1080 0 1 {name=l258 sig_type=std_logic lab=u45}
C {lab_pin.sym} 7080 1050 0 0 {name=l259 sig_type=std_logic lab=f5}
C {lab_pin.sym} 7120 1050 0 1 {name=l260 sig_type=std_logic lab=vss}
T {bit switch} 7160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 1050 0 0 {name=Mu45 l=0.5u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 1020 0 1 {name=l261 sig_type=std_logic lab=u45}
C {lab_pin.sym} 7620 1080 0 1 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7580 1050 0 0 {name=l263 sig_type=std_logic lab=iref}
C {lab_pin.sym} 7620 1050 0 1 {name=l264 sig_type=std_logic lab=vss}
T {bit 5, weight 32} 7660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 1220 0 0 {name=Ms46 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 1190 0 1 {name=l265 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 7120 1250 0 1 {name=l266 sig_type=std_logic lab=u46}
C {lab_pin.sym} 7080 1220 0 0 {name=l267 sig_type=std_logic lab=f6}
C {lab_pin.sym} 7120 1220 0 1 {name=l268 sig_type=std_logic lab=vss}
T {bit switch} 7160 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 1220 0 0 {name=Mu46 l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 1190 0 1 {name=l269 sig_type=std_logic lab=u46}
C {lab_pin.sym} 7620 1250 0 1 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7580 1220 0 0 {name=l271 sig_type=std_logic lab=iref}
C {lab_pin.sym} 7620 1220 0 1 {name=l272 sig_type=std_logic lab=vss}
T {bit 6, weight 64} 7660 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 1390 0 0 {name=Ms47 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 1360 0 1 {name=l273 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 7120 1420 0 1 {name=l274 sig_type=std_logic lab=u47}
C {lab_pin.sym} 7080 1390 0 0 {name=l275 sig_type=std_logic lab=f7}
C {lab_pin.sym} 7120 1390 0 1 {name=l276 sig_type=std_logic lab=vss}
T {bit switch} 7160 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 1390 0 0 {name=Mu47 l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 1360 0 1 {name=l277 sig_type=std_logic lab=u47}
C {lab_pin.sym} 7620 1420 0 1 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7580 1390 0 0 {name=l279 sig_type=std_logic lab=iref}
C {lab_pin.sym} 7620 1390 0 1 {name=l280 sig_type=std_logic lab=vss}
T {bit 7, weight 128} 7660 1380 0 0 0.2 0.2 {}
