v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse capacitor bank, four switched units on each ring node} -400 -560 0 0 0.2 0.2 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=ring1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=ring2}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=ring3}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=twin1}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=twin2}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=twin3}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=c0}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=c1}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=c2}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=c3}
C {iopin.sym} -400 -180 0 0 {name=p11 lab=vss}
T {ring1} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C00 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=b00}
T {unit, one coarse step} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -370 0 0 {name=Ms00 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -400 0 1 {name=l3 sig_type=std_logic lab=b00}
C {lab_pin.sym} 320 -340 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -370 0 0 {name=l5 sig_type=std_logic lab=c0}
C {lab_pin.sym} 320 -370 0 1 {name=l6 sig_type=std_logic lab=vss}
T {switch, well under a stage delay of RC} 360 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C01 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l7 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 0 -170 0 0 {name=l8 sig_type=std_logic lab=b01}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -170 0 0 {name=Ms01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 1 {name=l9 sig_type=std_logic lab=b01}
C {lab_pin.sym} 320 -140 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -170 0 0 {name=l11 sig_type=std_logic lab=c1}
C {lab_pin.sym} 320 -170 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C02 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l13 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 0 30 0 0 {name=l14 sig_type=std_logic lab=b02}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 30 0 0 {name=Ms02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l15 sig_type=std_logic lab=b02}
C {lab_pin.sym} 320 60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 30 0 0 {name=l17 sig_type=std_logic lab=c2}
C {lab_pin.sym} 320 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C03 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l19 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 0 230 0 0 {name=l20 sig_type=std_logic lab=b03}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 230 0 0 {name=Ms03 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 200 0 1 {name=l21 sig_type=std_logic lab=b03}
C {lab_pin.sym} 320 260 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 230 0 0 {name=l23 sig_type=std_logic lab=c3}
C {lab_pin.sym} 320 230 0 1 {name=l24 sig_type=std_logic lab=vss}
T {ring2} 1400 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 {name=C10 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 0 {name=l25 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 1400 -370 0 0 {name=l26 sig_type=std_logic lab=b10}
T {unit, one coarse step} 1440 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -370 0 0 {name=Ms10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -400 0 1 {name=l27 sig_type=std_logic lab=b10}
C {lab_pin.sym} 1720 -340 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -370 0 0 {name=l29 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1720 -370 0 1 {name=l30 sig_type=std_logic lab=vss}
T {switch, well under a stage delay of RC} 1760 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=C11 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l31 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 1400 -170 0 0 {name=l32 sig_type=std_logic lab=b11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -170 0 0 {name=Ms11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -200 0 1 {name=l33 sig_type=std_logic lab=b11}
C {lab_pin.sym} 1720 -140 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -170 0 0 {name=l35 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1720 -170 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C12 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l37 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 1400 30 0 0 {name=l38 sig_type=std_logic lab=b12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 30 0 0 {name=Ms12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 0 0 1 {name=l39 sig_type=std_logic lab=b12}
C {lab_pin.sym} 1720 60 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 30 0 0 {name=l41 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1720 30 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=C13 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l43 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 1400 230 0 0 {name=l44 sig_type=std_logic lab=b13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 230 0 0 {name=Ms13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 200 0 1 {name=l45 sig_type=std_logic lab=b13}
C {lab_pin.sym} 1720 260 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 230 0 0 {name=l47 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1720 230 0 1 {name=l48 sig_type=std_logic lab=vss}
T {ring3} 2800 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -400 0 0 {name=C20 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -430 0 0 {name=l49 sig_type=std_logic lab=ring3}
C {lab_pin.sym} 2800 -370 0 0 {name=l50 sig_type=std_logic lab=b20}
T {unit, one coarse step} 2840 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -370 0 0 {name=Ms20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -400 0 1 {name=l51 sig_type=std_logic lab=b20}
C {lab_pin.sym} 3120 -340 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 -370 0 0 {name=l53 sig_type=std_logic lab=c0}
C {lab_pin.sym} 3120 -370 0 1 {name=l54 sig_type=std_logic lab=vss}
T {switch, well under a stage delay of RC} 3160 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -200 0 0 {name=C21 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -230 0 0 {name=l55 sig_type=std_logic lab=ring3}
C {lab_pin.sym} 2800 -170 0 0 {name=l56 sig_type=std_logic lab=b21}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -170 0 0 {name=Ms21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -200 0 1 {name=l57 sig_type=std_logic lab=b21}
C {lab_pin.sym} 3120 -140 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 -170 0 0 {name=l59 sig_type=std_logic lab=c1}
C {lab_pin.sym} 3120 -170 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C22 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l61 sig_type=std_logic lab=ring3}
C {lab_pin.sym} 2800 30 0 0 {name=l62 sig_type=std_logic lab=b22}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 30 0 0 {name=Ms22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 0 0 1 {name=l63 sig_type=std_logic lab=b22}
C {lab_pin.sym} 3120 60 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 30 0 0 {name=l65 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3120 30 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 200 0 0 {name=C23 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 170 0 0 {name=l67 sig_type=std_logic lab=ring3}
C {lab_pin.sym} 2800 230 0 0 {name=l68 sig_type=std_logic lab=b23}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 230 0 0 {name=Ms23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 200 0 1 {name=l69 sig_type=std_logic lab=b23}
C {lab_pin.sym} 3120 260 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 230 0 0 {name=l71 sig_type=std_logic lab=c3}
C {lab_pin.sym} 3120 230 0 1 {name=l72 sig_type=std_logic lab=vss}
T {twin1} 4200 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 -400 0 0 {name=C30 model=cap_cmim w=1.7u l=1.7u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 -430 0 0 {name=l73 sig_type=std_logic lab=twin1}
C {lab_pin.sym} 4200 -370 0 0 {name=l74 sig_type=std_logic lab=b30}
T {half unit, tracks the ring node} 4240 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -370 0 0 {name=Ms30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -400 0 1 {name=l75 sig_type=std_logic lab=b30}
C {lab_pin.sym} 4520 -340 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 -370 0 0 {name=l77 sig_type=std_logic lab=c0}
C {lab_pin.sym} 4520 -370 0 1 {name=l78 sig_type=std_logic lab=vss}
T {switch, well under a stage delay of RC} 4560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 -200 0 0 {name=C31 model=cap_cmim w=1.7u l=1.7u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 -230 0 0 {name=l79 sig_type=std_logic lab=twin1}
C {lab_pin.sym} 4200 -170 0 0 {name=l80 sig_type=std_logic lab=b31}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -170 0 0 {name=Ms31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -200 0 1 {name=l81 sig_type=std_logic lab=b31}
C {lab_pin.sym} 4520 -140 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 -170 0 0 {name=l83 sig_type=std_logic lab=c1}
C {lab_pin.sym} 4520 -170 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 0 0 0 {name=C32 model=cap_cmim w=1.7u l=1.7u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 0 {name=l85 sig_type=std_logic lab=twin1}
C {lab_pin.sym} 4200 30 0 0 {name=l86 sig_type=std_logic lab=b32}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 30 0 0 {name=Ms32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 0 0 1 {name=l87 sig_type=std_logic lab=b32}
C {lab_pin.sym} 4520 60 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 30 0 0 {name=l89 sig_type=std_logic lab=c2}
C {lab_pin.sym} 4520 30 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 200 0 0 {name=C33 model=cap_cmim w=1.7u l=1.7u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 170 0 0 {name=l91 sig_type=std_logic lab=twin1}
C {lab_pin.sym} 4200 230 0 0 {name=l92 sig_type=std_logic lab=b33}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 230 0 0 {name=Ms33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 200 0 1 {name=l93 sig_type=std_logic lab=b33}
C {lab_pin.sym} 4520 260 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 230 0 0 {name=l95 sig_type=std_logic lab=c3}
C {lab_pin.sym} 4520 230 0 1 {name=l96 sig_type=std_logic lab=vss}
T {twin2} 5600 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -400 0 0 {name=C40 model=cap_cmim w=1.7u l=1.7u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -430 0 0 {name=l97 sig_type=std_logic lab=twin2}
C {lab_pin.sym} 5600 -370 0 0 {name=l98 sig_type=std_logic lab=b40}
T {half unit, tracks the ring node} 5640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 -370 0 0 {name=Ms40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 -400 0 1 {name=l99 sig_type=std_logic lab=b40}
C {lab_pin.sym} 5920 -340 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5880 -370 0 0 {name=l101 sig_type=std_logic lab=c0}
C {lab_pin.sym} 5920 -370 0 1 {name=l102 sig_type=std_logic lab=vss}
T {switch, well under a stage delay of RC} 5960 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -200 0 0 {name=C41 model=cap_cmim w=1.7u l=1.7u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -230 0 0 {name=l103 sig_type=std_logic lab=twin2}
C {lab_pin.sym} 5600 -170 0 0 {name=l104 sig_type=std_logic lab=b41}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 -170 0 0 {name=Ms41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 -200 0 1 {name=l105 sig_type=std_logic lab=b41}
C {lab_pin.sym} 5920 -140 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5880 -170 0 0 {name=l107 sig_type=std_logic lab=c1}
C {lab_pin.sym} 5920 -170 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5600 0 0 0 {name=C42 model=cap_cmim w=1.7u l=1.7u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -30 0 0 {name=l109 sig_type=std_logic lab=twin2}
C {lab_pin.sym} 5600 30 0 0 {name=l110 sig_type=std_logic lab=b42}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 30 0 0 {name=Ms42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 0 0 1 {name=l111 sig_type=std_logic lab=b42}
C {lab_pin.sym} 5920 60 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5880 30 0 0 {name=l113 sig_type=std_logic lab=c2}
C {lab_pin.sym} 5920 30 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5600 200 0 0 {name=C43 model=cap_cmim w=1.7u l=1.7u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 170 0 0 {name=l115 sig_type=std_logic lab=twin2}
C {lab_pin.sym} 5600 230 0 0 {name=l116 sig_type=std_logic lab=b43}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 230 0 0 {name=Ms43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 200 0 1 {name=l117 sig_type=std_logic lab=b43}
C {lab_pin.sym} 5920 260 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5880 230 0 0 {name=l119 sig_type=std_logic lab=c3}
C {lab_pin.sym} 5920 230 0 1 {name=l120 sig_type=std_logic lab=vss}
T {twin3} 7000 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7000 -400 0 0 {name=C50 model=cap_cmim w=1.7u l=1.7u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 -430 0 0 {name=l121 sig_type=std_logic lab=twin3}
C {lab_pin.sym} 7000 -370 0 0 {name=l122 sig_type=std_logic lab=b50}
T {half unit, tracks the ring node} 7040 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 -370 0 0 {name=Ms50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 -400 0 1 {name=l123 sig_type=std_logic lab=b50}
C {lab_pin.sym} 7320 -340 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7280 -370 0 0 {name=l125 sig_type=std_logic lab=c0}
C {lab_pin.sym} 7320 -370 0 1 {name=l126 sig_type=std_logic lab=vss}
T {switch, well under a stage delay of RC} 7360 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7000 -200 0 0 {name=C51 model=cap_cmim w=1.7u l=1.7u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 -230 0 0 {name=l127 sig_type=std_logic lab=twin3}
C {lab_pin.sym} 7000 -170 0 0 {name=l128 sig_type=std_logic lab=b51}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 -170 0 0 {name=Ms51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 -200 0 1 {name=l129 sig_type=std_logic lab=b51}
C {lab_pin.sym} 7320 -140 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7280 -170 0 0 {name=l131 sig_type=std_logic lab=c1}
C {lab_pin.sym} 7320 -170 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 7000 0 0 0 {name=C52 model=cap_cmim w=1.7u l=1.7u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 -30 0 0 {name=l133 sig_type=std_logic lab=twin3}
C {lab_pin.sym} 7000 30 0 0 {name=l134 sig_type=std_logic lab=b52}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 30 0 0 {name=Ms52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 0 0 1 {name=l135 sig_type=std_logic lab=b52}
C {lab_pin.sym} 7320 60 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7280 30 0 0 {name=l137 sig_type=std_logic lab=c2}
C {lab_pin.sym} 7320 30 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 7000 200 0 0 {name=C53 model=cap_cmim w=1.7u l=1.7u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 170 0 0 {name=l139 sig_type=std_logic lab=twin3}
C {lab_pin.sym} 7000 230 0 0 {name=l140 sig_type=std_logic lab=b53}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 230 0 0 {name=Ms53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 200 0 1 {name=l141 sig_type=std_logic lab=b53}
C {lab_pin.sym} 7320 260 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7280 230 0 0 {name=l143 sig_type=std_logic lab=c3}
C {lab_pin.sym} 7320 230 0 1 {name=l144 sig_type=std_logic lab=vss}
