v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oneshot and enable latch} -400 -560 0 0 0.2 0.2 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=data}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=stop}
C {opin.sym} -400 -340 0 0 {name=p3 lab=en_fast}
C {opin.sym} -400 -320 0 0 {name=p4 lab=en_fast_b}
C {opin.sym} -400 -300 0 0 {name=p5 lab=en_slow}
C {opin.sym} -400 -280 0 0 {name=p6 lab=en_slow_b}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p8 lab=vss}
T {inverted DATA, sets the latch on a falling edge} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=Mdata_b_pa l=0.13u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=data_b_p}
C {lab_pin.sym} -20 -360 0 0 {name=l3 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 -360 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {wide pull-up: the falling edge has one stage more} 60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mdata_b_pb l=0.13u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=data_b_p}
C {lab_pin.sym} 20 -170 0 1 {name=l6 sig_type=std_logic lab=data_b}
C {lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {second pull-up, off with the first} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=Mdata_b_na l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l9 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 20 -10 0 1 {name=l10 sig_type=std_logic lab=data_b_n}
C {lab_pin.sym} -20 -40 0 0 {name=l11 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 -40 0 1 {name=l12 sig_type=std_logic lab=vss}
T {fall is not timed} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=Mdata_b_nb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l13 sig_type=std_logic lab=data_b_n}
C {lab_pin.sym} 20 150 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l15 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 120 0 1 {name=l16 sig_type=std_logic lab=vss}
T {second pull-down, off with the first} 60 110 0 0 0.2 0.2 {}
T {delayed copy of DATA, sets the pulse width} 800 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=Mdelay1_pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -390 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -330 0 1 {name=l18 sig_type=std_logic lab=delay1_p}
C {lab_pin.sym} 780 -360 0 0 {name=l19 sig_type=std_logic lab=data}
C {lab_pin.sym} 820 -360 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {minimum, slow on purpose} 860 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mdelay1_pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l21 sig_type=std_logic lab=delay1_p}
C {lab_pin.sym} 820 -170 0 1 {name=l22 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 780 -200 0 0 {name=l23 sig_type=std_logic lab=data}
C {lab_pin.sym} 820 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {second pull-up, off with the first} 860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=Mdelay1_na l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l25 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 820 -10 0 1 {name=l26 sig_type=std_logic lab=delay1_n}
C {lab_pin.sym} 780 -40 0 0 {name=l27 sig_type=std_logic lab=data}
C {lab_pin.sym} 820 -40 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=Mdelay1_nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l29 sig_type=std_logic lab=delay1_n}
C {lab_pin.sym} 820 150 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 120 0 0 {name=l31 sig_type=std_logic lab=data}
C {lab_pin.sym} 820 120 0 1 {name=l32 sig_type=std_logic lab=vss}
T {second pull-down, off with the first} 860 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 280 0 0 {name=Mdelay2_pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 310 0 1 {name=l34 sig_type=std_logic lab=delay2_p}
C {lab_pin.sym} 780 280 0 0 {name=l35 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 820 280 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {minimum, slow on purpose} 860 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 440 0 0 {name=Mdelay2_pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 1 {name=l37 sig_type=std_logic lab=delay2_p}
C {lab_pin.sym} 820 470 0 1 {name=l38 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 780 440 0 0 {name=l39 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 820 440 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {second pull-up, off with the first} 860 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mdelay2_na l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l41 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 820 630 0 1 {name=l42 sig_type=std_logic lab=delay2_n}
C {lab_pin.sym} 780 600 0 0 {name=l43 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 820 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {minimum} 860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 760 0 0 {name=Mdelay2_nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l45 sig_type=std_logic lab=delay2_n}
C {lab_pin.sym} 820 790 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 760 0 0 {name=l47 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 820 760 0 1 {name=l48 sig_type=std_logic lab=vss}
T {second pull-down, off with the first} 860 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 920 0 0 {name=Mlate_b_pa l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 890 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 950 0 1 {name=l50 sig_type=std_logic lab=late_b_p}
C {lab_pin.sym} 780 920 0 0 {name=l51 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 820 920 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {drives two set gates} 860 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1080 0 0 {name=Mlate_b_pb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1050 0 1 {name=l53 sig_type=std_logic lab=late_b_p}
C {lab_pin.sym} 820 1110 0 1 {name=l54 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 780 1080 0 0 {name=l55 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 820 1080 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {second pull-up, off with the first} 860 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1240 0 0 {name=Mlate_b_na l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1210 0 1 {name=l57 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 820 1270 0 1 {name=l58 sig_type=std_logic lab=late_b_n}
C {lab_pin.sym} 780 1240 0 0 {name=l59 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 820 1240 0 1 {name=l60 sig_type=std_logic lab=vss}
T {drives two set gates} 860 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=Mlate_b_nb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l61 sig_type=std_logic lab=late_b_n}
C {lab_pin.sym} 820 1430 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1400 0 0 {name=l63 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 820 1400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {second pull-down, off with the first} 860 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1560 0 0 {name=Mlate_pa l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1590 0 1 {name=l66 sig_type=std_logic lab=late_p}
C {lab_pin.sym} 780 1560 0 0 {name=l67 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 820 1560 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {drives two set gates} 860 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1720 0 0 {name=Mlate_pb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1690 0 1 {name=l69 sig_type=std_logic lab=late_p}
C {lab_pin.sym} 820 1750 0 1 {name=l70 sig_type=std_logic lab=late}
C {lab_pin.sym} 780 1720 0 0 {name=l71 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 820 1720 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {second pull-up, off with the first} 860 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1880 0 0 {name=Mlate_na l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1850 0 1 {name=l73 sig_type=std_logic lab=late}
C {lab_pin.sym} 820 1910 0 1 {name=l74 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 780 1880 0 0 {name=l75 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 820 1880 0 1 {name=l76 sig_type=std_logic lab=vss}
T {drives two set gates} 860 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2040 0 0 {name=Mlate_nb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2010 0 1 {name=l77 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 820 2070 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 2040 0 0 {name=l79 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 820 2040 0 1 {name=l80 sig_type=std_logic lab=vss}
T {second pull-down, off with the first} 860 2030 0 0 0.2 0.2 {}
T {set network, one branch for each edge} 1600 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -360 0 0 {name=Mrise_a l=0.13u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -390 0 1 {name=l81 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1620 -330 0 1 {name=l82 sig_type=std_logic lab=rise1}
C {lab_pin.sym} 1580 -360 0 0 {name=l83 sig_type=std_logic lab=data}
C {lab_pin.sym} 1620 -360 0 1 {name=l84 sig_type=std_logic lab=vss}
T {four in series, wide for a fast set} 1660 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=Mrise_b l=0.13u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l85 sig_type=std_logic lab=rise1}
C {lab_pin.sym} 1620 -170 0 1 {name=l86 sig_type=std_logic lab=rise2}
C {lab_pin.sym} 1580 -200 0 0 {name=l87 sig_type=std_logic lab=data}
C {lab_pin.sym} 1620 -200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {DATA twice: two off while DATA is low} 1660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -40 0 0 {name=Mrise_c l=0.13u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l89 sig_type=std_logic lab=rise2}
C {lab_pin.sym} 1620 -10 0 1 {name=l90 sig_type=std_logic lab=rise3}
C {lab_pin.sym} 1580 -40 0 0 {name=l91 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1620 -40 0 1 {name=l92 sig_type=std_logic lab=vss}
T {same width as the stack} 1660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=Mrise_d l=0.13u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l93 sig_type=std_logic lab=rise3}
C {lab_pin.sym} 1620 150 0 1 {name=l94 sig_type=std_logic lab=set_foot}
C {lab_pin.sym} 1580 120 0 0 {name=l95 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1620 120 0 1 {name=l96 sig_type=std_logic lab=vss}
T {late_b twice: two off while DATA is high} 1660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 280 0 0 {name=Mfall_a l=0.13u w=68u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=l97 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1620 310 0 1 {name=l98 sig_type=std_logic lab=fall1}
C {lab_pin.sym} 1580 280 0 0 {name=l99 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 1620 280 0 1 {name=l100 sig_type=std_logic lab=vss}
T {wider: data_b arrives one stage late} 1660 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=Mfall_b l=0.13u w=68u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l101 sig_type=std_logic lab=fall1}
C {lab_pin.sym} 1620 470 0 1 {name=l102 sig_type=std_logic lab=fall2}
C {lab_pin.sym} 1580 440 0 0 {name=l103 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 1620 440 0 1 {name=l104 sig_type=std_logic lab=vss}
T {data_b twice: two off while DATA is high} 1660 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=Mfall_c l=0.13u w=68u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l105 sig_type=std_logic lab=fall2}
C {lab_pin.sym} 1620 630 0 1 {name=l106 sig_type=std_logic lab=fall3}
C {lab_pin.sym} 1580 600 0 0 {name=l107 sig_type=std_logic lab=late}
C {lab_pin.sym} 1620 600 0 1 {name=l108 sig_type=std_logic lab=vss}
T {same width as the stack} 1660 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 760 0 0 {name=Mfall_d l=0.13u w=68u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 730 0 1 {name=l109 sig_type=std_logic lab=fall3}
C {lab_pin.sym} 1620 790 0 1 {name=l110 sig_type=std_logic lab=set_foot}
C {lab_pin.sym} 1580 760 0 0 {name=l111 sig_type=std_logic lab=late}
C {lab_pin.sym} 1620 760 0 1 {name=l112 sig_type=std_logic lab=vss}
T {late twice: two off while DATA is low} 1660 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 920 0 0 {name=Mfoot l=0.13u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 890 0 1 {name=l113 sig_type=std_logic lab=set_foot}
C {lab_pin.sym} 1620 950 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 920 0 0 {name=l115 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1620 920 0 1 {name=l116 sig_type=std_logic lab=vss}
T {shared foot, cut by reset so reset wins} 1660 910 0 0 0.2 0.2 {}
T {enable latch} 2400 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -360 0 0 {name=Mlatch_pa l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -390 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -330 0 1 {name=l118 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 2380 -360 0 0 {name=l119 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 2420 -360 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {forward stage, drives the keeper and en_fast_b} 2460 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=Mlatch_pb l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l121 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 2420 -170 0 1 {name=l122 sig_type=std_logic lab=latch}
C {lab_pin.sym} 2380 -200 0 0 {name=l123 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 2420 -200 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {second pull-up, off with the first} 2460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -40 0 0 {name=Mlatch_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -70 0 1 {name=l125 sig_type=std_logic lab=latch}
C {lab_pin.sym} 2420 -10 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -40 0 0 {name=l127 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 2420 -40 0 1 {name=l128 sig_type=std_logic lab=vss}
T {returns to idle, en_fast_b must follow STOP} 2460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 120 0 0 {name=Mlatch_b_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 150 0 1 {name=l130 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 2380 120 0 0 {name=l131 sig_type=std_logic lab=latch}
C {lab_pin.sym} 2420 120 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {weak keeper, holds the idle level} 2460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 280 0 0 {name=Mlatch_b_na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l133 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 2420 310 0 1 {name=l134 sig_type=std_logic lab=latch_b_n}
C {lab_pin.sym} 2380 280 0 0 {name=l135 sig_type=std_logic lab=latch}
C {lab_pin.sym} 2420 280 0 1 {name=l136 sig_type=std_logic lab=vss}
T {weak keeper, set and reset overpower it} 2460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 440 0 0 {name=Mlatch_b_nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 410 0 1 {name=l137 sig_type=std_logic lab=latch_b_n}
C {lab_pin.sym} 2420 470 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 440 0 0 {name=l139 sig_type=std_logic lab=latch}
C {lab_pin.sym} 2420 440 0 1 {name=l140 sig_type=std_logic lab=vss}
T {second pull-down, off with the first} 2460 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=Mclear l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 630 0 1 {name=l142 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 2380 600 0 0 {name=l143 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2420 600 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {reset pull-up, sized for the latch_b load} 2460 590 0 0 0.2 0.2 {}
T {fast EN branch} 3200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -360 0 0 {name=Men_fast_pa l=0.13u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -390 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -330 0 1 {name=l146 sig_type=std_logic lab=en_fast_p}
C {lab_pin.sym} 3180 -360 0 0 {name=l147 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 3220 -360 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {0.33 pF of ring, MASK and window inputs, sets the latency} 3260 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=Men_fast_pb l=0.13u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 1 {name=l149 sig_type=std_logic lab=en_fast_p}
C {lab_pin.sym} 3220 -170 0 1 {name=l150 sig_type=std_logic lab=en_fast}
C {lab_pin.sym} 3180 -200 0 0 {name=l151 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 3220 -200 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {second pull-up, off with the first} 3260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -40 0 0 {name=Men_fast_n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -70 0 1 {name=l153 sig_type=std_logic lab=en_fast}
C {lab_pin.sym} 3220 -10 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 -40 0 0 {name=l155 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 3220 -40 0 1 {name=l156 sig_type=std_logic lab=vss}
T {ends the burst soon after STOP} 3260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 120 0 0 {name=Men_fast_b_p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 90 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 150 0 1 {name=l158 sig_type=std_logic lab=en_fast_b}
C {lab_pin.sym} 3180 120 0 0 {name=l159 sig_type=std_logic lab=latch}
C {lab_pin.sym} 3220 120 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {returns to idle} 3260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 280 0 0 {name=Men_fast_b_na l=0.13u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 250 0 1 {name=l161 sig_type=std_logic lab=en_fast_b}
C {lab_pin.sym} 3220 310 0 1 {name=l162 sig_type=std_logic lab=en_fast_b_n}
C {lab_pin.sym} 3180 280 0 0 {name=l163 sig_type=std_logic lab=latch}
C {lab_pin.sym} 3220 280 0 1 {name=l164 sig_type=std_logic lab=vss}
T {0.25 pF of ring enables, falls close behind en_fast} 3260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 440 0 0 {name=Men_fast_b_nb l=0.13u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 410 0 1 {name=l165 sig_type=std_logic lab=en_fast_b_n}
C {lab_pin.sym} 3220 470 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 440 0 0 {name=l167 sig_type=std_logic lab=latch}
C {lab_pin.sym} 3220 440 0 1 {name=l168 sig_type=std_logic lab=vss}
T {second pull-down, off with the first} 3260 430 0 0 0.2 0.2 {}
T {slow EN branch, from en_fast_b} 4000 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 120 0 0 {name=Men_slow_pa l=0.13u w=10u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 90 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 150 0 1 {name=l182 sig_type=std_logic lab=en_slow_p}
C {lab_pin.sym} 3980 120 0 0 {name=l183 sig_type=std_logic lab=en_fast_b}
C {lab_pin.sym} 4020 120 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {60 fF load, released after en_fast_b} 4060 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 280 0 0 {name=Men_slow_pb l=0.13u w=10u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 250 0 1 {name=l185 sig_type=std_logic lab=en_slow_p}
C {lab_pin.sym} 4020 310 0 1 {name=l186 sig_type=std_logic lab=en_slow}
C {lab_pin.sym} 3980 280 0 0 {name=l187 sig_type=std_logic lab=en_fast_b}
C {lab_pin.sym} 4020 280 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {second pull-up, off with the first} 4060 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 440 0 0 {name=Men_slow_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 410 0 1 {name=l189 sig_type=std_logic lab=en_slow}
C {lab_pin.sym} 4020 470 0 1 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 440 0 0 {name=l191 sig_type=std_logic lab=en_fast_b}
C {lab_pin.sym} 4020 440 0 1 {name=l192 sig_type=std_logic lab=vss}
T {returns to idle} 4060 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 600 0 0 {name=Men_slow_b_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 570 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 630 0 1 {name=l194 sig_type=std_logic lab=en_slow_b}
C {lab_pin.sym} 3980 600 0 0 {name=l195 sig_type=std_logic lab=en_slow}
C {lab_pin.sym} 4020 600 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {returns to idle} 4060 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 760 0 0 {name=Men_slow_b_na l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 730 0 1 {name=l197 sig_type=std_logic lab=en_slow_b}
C {lab_pin.sym} 4020 790 0 1 {name=l198 sig_type=std_logic lab=en_slow_b_n}
C {lab_pin.sym} 3980 760 0 0 {name=l199 sig_type=std_logic lab=en_slow}
C {lab_pin.sym} 4020 760 0 1 {name=l200 sig_type=std_logic lab=vss}
T {60 fF load} 4060 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 920 0 0 {name=Men_slow_b_nb l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 890 0 1 {name=l201 sig_type=std_logic lab=en_slow_b_n}
C {lab_pin.sym} 4020 950 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 920 0 0 {name=l203 sig_type=std_logic lab=en_slow}
C {lab_pin.sym} 4020 920 0 1 {name=l204 sig_type=std_logic lab=vss}
T {second pull-down, off with the first} 4060 910 0 0 0.2 0.2 {}
T {backstop timer, 8 ns after en_slow rises} 4800 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 -360 0 0 {name=Rtimer w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 -390 0 0 {name=l205 sig_type=std_logic lab=en_slow}
C {lab_pin.sym} 4800 -330 0 0 {name=l206 sig_type=std_logic lab=timer}
T {RC near 8 ns at the sheet value, rppd for its small drift} 4840 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 -200 0 0 {name=Ctimer model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X m=1}
C {lab_pin.sym} 4800 -230 0 0 {name=l207 sig_type=std_logic lab=timer}
C {lab_pin.sym} 4800 -170 0 0 {name=l208 sig_type=std_logic lab=vss}
T {timing capacitor} 4840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -40 0 0 {name=Mtimer_clear l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -70 0 1 {name=l209 sig_type=std_logic lab=timer}
C {lab_pin.sym} 4820 -10 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 -40 0 0 {name=l211 sig_type=std_logic lab=en_slow_b}
C {lab_pin.sym} 4820 -40 0 1 {name=l212 sig_type=std_logic lab=vss}
T {empties the timer while EN is low} 4860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 120 0 0 {name=Mexpired_b_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 90 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4820 150 0 1 {name=l214 sig_type=std_logic lab=expired_b}
C {lab_pin.sym} 4780 120 0 0 {name=l215 sig_type=std_logic lab=timer}
C {lab_pin.sym} 4820 120 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {returns to idle} 4860 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 280 0 0 {name=Mexpired_b_na l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 250 0 1 {name=l217 sig_type=std_logic lab=expired_b}
C {lab_pin.sym} 4820 310 0 1 {name=l218 sig_type=std_logic lab=expired_b_n}
C {lab_pin.sym} 4780 280 0 0 {name=l219 sig_type=std_logic lab=timer}
C {lab_pin.sym} 4820 280 0 1 {name=l220 sig_type=std_logic lab=vss}
T {threshold near half VDD} 4860 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 440 0 0 {name=Mexpired_b_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 410 0 1 {name=l221 sig_type=std_logic lab=expired_b_n}
C {lab_pin.sym} 4820 470 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 440 0 0 {name=l223 sig_type=std_logic lab=timer}
C {lab_pin.sym} 4820 440 0 1 {name=l224 sig_type=std_logic lab=vss}
T {second pull-down, off with the first} 4860 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 600 0 0 {name=Mexpired_pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 570 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4820 630 0 1 {name=l226 sig_type=std_logic lab=expired_p}
C {lab_pin.sym} 4780 600 0 0 {name=l227 sig_type=std_logic lab=expired_b}
C {lab_pin.sym} 4820 600 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {drives the reset gate} 4860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 760 0 0 {name=Mexpired_pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 730 0 1 {name=l229 sig_type=std_logic lab=expired_p}
C {lab_pin.sym} 4820 790 0 1 {name=l230 sig_type=std_logic lab=expired}
C {lab_pin.sym} 4780 760 0 0 {name=l231 sig_type=std_logic lab=expired_b}
C {lab_pin.sym} 4820 760 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {second pull-up, off with the first} 4860 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 920 0 0 {name=Mexpired_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 890 0 1 {name=l233 sig_type=std_logic lab=expired}
C {lab_pin.sym} 4820 950 0 1 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 920 0 0 {name=l235 sig_type=std_logic lab=expired_b}
C {lab_pin.sym} 4820 920 0 1 {name=l236 sig_type=std_logic lab=vss}
T {returns to idle} 4860 910 0 0 0.2 0.2 {}
T {reset from STOP or the backstop} 5600 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -360 0 0 {name=Mreset_pa l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -390 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5620 -330 0 1 {name=l238 sig_type=std_logic lab=reset_p}
C {lab_pin.sym} 5580 -360 0 0 {name=l239 sig_type=std_logic lab=stop}
C {lab_pin.sym} 5620 -360 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {series pull-up, releases reset} 5660 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -200 0 0 {name=Mreset_pb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -230 0 1 {name=l241 sig_type=std_logic lab=reset_p}
C {lab_pin.sym} 5620 -170 0 1 {name=l242 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 5580 -200 0 0 {name=l243 sig_type=std_logic lab=expired}
C {lab_pin.sym} 5620 -200 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {series pull-up} 5660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -40 0 0 {name=Mreset_na l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -70 0 1 {name=l245 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 5620 -10 0 1 {name=l246 sig_type=std_logic lab=reset_s}
C {lab_pin.sym} 5580 -40 0 0 {name=l247 sig_type=std_logic lab=stop}
C {lab_pin.sym} 5620 -40 0 1 {name=l248 sig_type=std_logic lab=vss}
T {drives the foot and the clear device} 5660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 120 0 0 {name=Mreset_nb l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 90 0 1 {name=l249 sig_type=std_logic lab=reset_s}
C {lab_pin.sym} 5620 150 0 1 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 120 0 0 {name=l251 sig_type=std_logic lab=stop}
C {lab_pin.sym} 5620 120 0 1 {name=l252 sig_type=std_logic lab=vss}
T {STOP twice: two off in idle} 5660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 280 0 0 {name=Mreset_nc l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 250 0 1 {name=l253 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 5620 310 0 1 {name=l254 sig_type=std_logic lab=reset_e}
C {lab_pin.sym} 5580 280 0 0 {name=l255 sig_type=std_logic lab=expired}
C {lab_pin.sym} 5620 280 0 1 {name=l256 sig_type=std_logic lab=vss}
T {drives the foot and the clear device} 5660 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 440 0 0 {name=Mreset_nd l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 410 0 1 {name=l257 sig_type=std_logic lab=reset_e}
C {lab_pin.sym} 5620 470 0 1 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 440 0 0 {name=l259 sig_type=std_logic lab=expired}
C {lab_pin.sym} 5620 440 0 1 {name=l260 sig_type=std_logic lab=vss}
T {expired twice: two off in idle} 5660 430 0 0 0.2 0.2 {}
T {wire estimates} 6400 -460 0 0 0.2 0.2 {}
C {capa.sym} 6400 -360 0 0 {name=Cdata m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 -390 0 0 {name=l261 sig_type=std_logic lab=data}
C {lab_pin.sym} 6400 -330 0 0 {name=l262 sig_type=std_logic lab=vss}
T {pad to cell route} 6440 -370 0 0 0.2 0.2 {}
C {capa.sym} 6400 -240 0 0 {name=Cdata_b m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 -270 0 0 {name=l263 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 6400 -210 0 0 {name=l264 sig_type=std_logic lab=vss}
T {route to the falling branch} 6440 -250 0 0 0.2 0.2 {}
C {capa.sym} 6400 -120 0 0 {name=Cdelay1 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 -150 0 0 {name=l265 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 6400 -90 0 0 {name=l266 sig_type=std_logic lab=vss}
T {local} 6440 -130 0 0 0.2 0.2 {}
C {capa.sym} 6400 0 0 0 {name=Cdelay2 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 -30 0 0 {name=l267 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 6400 30 0 0 {name=l268 sig_type=std_logic lab=vss}
T {local} 6440 -10 0 0 0.2 0.2 {}
C {capa.sym} 6400 120 0 0 {name=Clate_b m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 90 0 0 {name=l269 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 6400 150 0 0 {name=l270 sig_type=std_logic lab=vss}
T {route to the set stack} 6440 110 0 0 0.2 0.2 {}
C {capa.sym} 6400 240 0 0 {name=Clate m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 210 0 0 {name=l271 sig_type=std_logic lab=late}
C {lab_pin.sym} 6400 270 0 0 {name=l272 sig_type=std_logic lab=vss}
T {route to the set stack} 6440 230 0 0 0.2 0.2 {}
C {capa.sym} 6400 360 0 0 {name=Clatch_b m=1 value=6f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 330 0 0 {name=l273 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 6400 390 0 0 {name=l274 sig_type=std_logic lab=vss}
T {latch to the en_fast and latch drivers} 6440 350 0 0 0.2 0.2 {}
C {capa.sym} 6400 480 0 0 {name=Clatch m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 450 0 0 {name=l275 sig_type=std_logic lab=latch}
C {lab_pin.sym} 6400 510 0 0 {name=l276 sig_type=std_logic lab=vss}
T {latch to its loads} 6440 470 0 0 0.2 0.2 {}
C {capa.sym} 6400 600 0 0 {name=Cen_fast m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 570 0 0 {name=l277 sig_type=std_logic lab=en_fast}
C {lab_pin.sym} 6400 630 0 0 {name=l278 sig_type=std_logic lab=vss}
T {inside the cell, the route is in the load} 6440 590 0 0 0.2 0.2 {}
C {capa.sym} 6400 720 0 0 {name=Cen_fast_b m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 690 0 0 {name=l279 sig_type=std_logic lab=en_fast_b}
C {lab_pin.sym} 6400 750 0 0 {name=l280 sig_type=std_logic lab=vss}
T {inside the cell} 6440 710 0 0 0.2 0.2 {}
C {capa.sym} 6400 960 0 0 {name=Cen_slow m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 930 0 0 {name=l283 sig_type=std_logic lab=en_slow}
C {lab_pin.sym} 6400 990 0 0 {name=l284 sig_type=std_logic lab=vss}
T {inside the cell} 6440 950 0 0 0.2 0.2 {}
C {capa.sym} 6400 1080 0 0 {name=Cen_slow_b m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 1050 0 0 {name=l285 sig_type=std_logic lab=en_slow_b}
C {lab_pin.sym} 6400 1110 0 0 {name=l286 sig_type=std_logic lab=vss}
T {inside the cell} 6440 1070 0 0 0.2 0.2 {}
C {capa.sym} 6400 1200 0 0 {name=Ctimer_wire m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 1170 0 0 {name=l287 sig_type=std_logic lab=timer}
C {lab_pin.sym} 6400 1230 0 0 {name=l288 sig_type=std_logic lab=vss}
T {local} 6440 1190 0 0 0.2 0.2 {}
C {capa.sym} 6400 1320 0 0 {name=Cexpired_b m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 1290 0 0 {name=l289 sig_type=std_logic lab=expired_b}
C {lab_pin.sym} 6400 1350 0 0 {name=l290 sig_type=std_logic lab=vss}
T {local} 6440 1310 0 0 0.2 0.2 {}
C {capa.sym} 6400 1440 0 0 {name=Cexpired m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 1410 0 0 {name=l291 sig_type=std_logic lab=expired}
C {lab_pin.sym} 6400 1470 0 0 {name=l292 sig_type=std_logic lab=vss}
T {local} 6440 1430 0 0 0.2 0.2 {}
C {capa.sym} 6400 1560 0 0 {name=Creset_b m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 1530 0 0 {name=l293 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 6400 1590 0 0 {name=l294 sig_type=std_logic lab=vss}
T {route to the foot and the clear device} 6440 1550 0 0 0.2 0.2 {}
C {capa.sym} 6400 1680 0 0 {name=Cstop m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 1650 0 0 {name=l295 sig_type=std_logic lab=stop}
C {lab_pin.sym} 6400 1710 0 0 {name=l296 sig_type=std_logic lab=vss}
T {input route} 6440 1670 0 0 0.2 0.2 {}
