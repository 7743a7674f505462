v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Predriver} -400 -520 0 0 0.2 0.2 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=ph1}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=ph2}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=ph3}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=mask}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=en_fast}
C {opin.sym} -400 -280 0 0 {name=p6 lab=g1}
C {opin.sym} -400 -260 0 0 {name=p7 lab=g2}
C {opin.sym} -400 -240 0 0 {name=p8 lab=g3}
C {opin.sym} -400 -220 0 0 {name=p9 lab=win}
C {iopin.sym} -400 -200 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p11 lab=vss}
T {shared header and footer} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=Mhd l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l14 sig_type=std_logic lab=vdg}
C {lab_pin.sym} -20 120 0 0 {name=l15 sig_type=std_logic lab=wn}
C {lab_pin.sym} 20 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {on from EN to STOP, feeds three g stages and the window} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=Mfta l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l17 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 20 310 0 1 {name=l18 sig_type=std_logic lab=vsm}
C {lab_pin.sym} -20 280 0 0 {name=l19 sig_type=std_logic lab=mask}
C {lab_pin.sym} 20 280 0 1 {name=l20 sig_type=std_logic lab=vss}
T {shared footer, stacked because ph3 rests high} 60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=Mftb l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l21 sig_type=std_logic lab=vsm}
C {lab_pin.sym} 20 470 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l23 sig_type=std_logic lab=mask}
C {lab_pin.sym} 20 440 0 1 {name=l24 sig_type=std_logic lab=vss}
T {second footer device, off in idle} 60 430 0 0 0.2 0.2 {}
C {capa.sym} 400 40 0 0 {name=Cwvdg m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 10 0 0 {name=l29 sig_type=std_logic lab=vdg}
C {lab_pin.sym} 400 70 0 0 {name=l30 sig_type=std_logic lab=vss}
T {header rail to three g stages and the window} 440 30 0 0 0.2 0.2 {}
C {capa.sym} 400 200 0 0 {name=Cwvsn m=1 value=8f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 170 0 0 {name=l31 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 400 230 0 0 {name=l32 sig_type=std_logic lab=vss}
T {footer rail to three gates} 440 190 0 0 0.2 0.2 {}
C {capa.sym} 400 360 0 0 {name=Cwvsm m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 330 0 0 {name=l33 sig_type=std_logic lab=vsm}
C {lab_pin.sym} 400 390 0 0 {name=l34 sig_type=std_logic lab=vss}
T {stack node} 440 350 0 0 0.2 0.2 {}
T {g1 = ph1 and mask, low in idle} 900 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -360 0 0 {name=Mpa1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -390 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -330 0 1 {name=l36 sig_type=std_logic lab=n1}
C {lab_pin.sym} 880 -360 0 0 {name=l37 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 920 -360 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {phase load near 15 fF, weak so that g1 falls late} 960 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=Mpm1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -170 0 1 {name=l40 sig_type=std_logic lab=n1}
C {lab_pin.sym} 880 -200 0 0 {name=l41 sig_type=std_logic lab=mask}
C {lab_pin.sym} 920 -200 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {holds n1 high in idle} 960 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=Mna1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l43 sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 -10 0 1 {name=l44 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 880 -40 0 0 {name=l45 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 920 -40 0 1 {name=l46 sig_type=std_logic lab=vss}
T {strong pull-down, g1 rises early} 960 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=Mgp1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l47 sig_type=std_logic lab=vdg}
C {lab_pin.sym} 920 150 0 1 {name=l48 sig_type=std_logic lab=g1}
C {lab_pin.sym} 880 120 0 0 {name=l49 sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 120 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {charges a 72 um and a 104 um slice gate} 960 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 280 0 0 {name=Mgn1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 250 0 1 {name=l51 sig_type=std_logic lab=g1}
C {lab_pin.sym} 920 310 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 280 0 0 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 280 0 1 {name=l54 sig_type=std_logic lab=vss}
T {sets the g1 fall and the slice overlap} 960 270 0 0 0.2 0.2 {}
C {capa.sym} 1400 -120 0 0 {name=Cwn1 m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 -150 0 0 {name=l55 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1400 -90 0 0 {name=l56 sig_type=std_logic lab=vss}
T {gate output route} 1440 -130 0 0 0.2 0.2 {}
C {capa.sym} 1400 200 0 0 {name=Cwg1 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 170 0 0 {name=l57 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1400 230 0 0 {name=l58 sig_type=std_logic lab=vss}
T {route to two slice groups} 1440 190 0 0 0.2 0.2 {}
T {g2 = ph2 and mask, low in idle} 1800 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -360 0 0 {name=Mpa2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -390 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -330 0 1 {name=l60 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1780 -360 0 0 {name=l61 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1820 -360 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {phase load near 15 fF, weak so that g2 falls late} 1860 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=Mpm2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -170 0 1 {name=l64 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1780 -200 0 0 {name=l65 sig_type=std_logic lab=mask}
C {lab_pin.sym} 1820 -200 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {holds n2 high in idle} 1860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -40 0 0 {name=Mna2 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 1 {name=l67 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 -10 0 1 {name=l68 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 1780 -40 0 0 {name=l69 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1820 -40 0 1 {name=l70 sig_type=std_logic lab=vss}
T {strong pull-down, g2 rises early} 1860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 120 0 0 {name=Mgp2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 1 {name=l71 sig_type=std_logic lab=vdg}
C {lab_pin.sym} 1820 150 0 1 {name=l72 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1780 120 0 0 {name=l73 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 120 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {charges a 72 um and a 104 um slice gate} 1860 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 280 0 0 {name=Mgn2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 250 0 1 {name=l75 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1820 310 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 280 0 0 {name=l77 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 280 0 1 {name=l78 sig_type=std_logic lab=vss}
T {sets the g2 fall and the slice overlap} 1860 270 0 0 0.2 0.2 {}
C {capa.sym} 2300 -120 0 0 {name=Cwn2 m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2300 -150 0 0 {name=l79 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2300 -90 0 0 {name=l80 sig_type=std_logic lab=vss}
T {gate output route} 2340 -130 0 0 0.2 0.2 {}
C {capa.sym} 2300 200 0 0 {name=Cwg2 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2300 170 0 0 {name=l81 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2300 230 0 0 {name=l82 sig_type=std_logic lab=vss}
T {route to two slice groups} 2340 190 0 0 0.2 0.2 {}
T {g3 = ph3 and mask, low in idle} 2700 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -360 0 0 {name=Mpa3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -390 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -330 0 1 {name=l84 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2680 -360 0 0 {name=l85 sig_type=std_logic lab=ph3}
C {lab_pin.sym} 2720 -360 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {phase load near 15 fF, weak so that g3 falls late} 2760 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=Mpm3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -170 0 1 {name=l88 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2680 -200 0 0 {name=l89 sig_type=std_logic lab=mask}
C {lab_pin.sym} 2720 -200 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {holds n3 high in idle} 2760 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -40 0 0 {name=Mna3 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -70 0 1 {name=l91 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2720 -10 0 1 {name=l92 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 2680 -40 0 0 {name=l93 sig_type=std_logic lab=ph3}
C {lab_pin.sym} 2720 -40 0 1 {name=l94 sig_type=std_logic lab=vss}
T {strong pull-down, g3 rises early} 2760 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 120 0 0 {name=Mgp3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 90 0 1 {name=l95 sig_type=std_logic lab=vdg}
C {lab_pin.sym} 2720 150 0 1 {name=l96 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2680 120 0 0 {name=l97 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2720 120 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {charges a 72 um and a 104 um slice gate} 2760 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 280 0 0 {name=Mgn3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 250 0 1 {name=l99 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2720 310 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 280 0 0 {name=l101 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2720 280 0 1 {name=l102 sig_type=std_logic lab=vss}
T {sets the g3 fall and the slice overlap} 2760 270 0 0 0.2 0.2 {}
C {capa.sym} 3200 -120 0 0 {name=Cwn3 m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3200 -150 0 0 {name=l103 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3200 -90 0 0 {name=l104 sig_type=std_logic lab=vss}
T {gate output route} 3240 -130 0 0 0.2 0.2 {}
C {capa.sym} 3200 200 0 0 {name=Cwg3 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3200 170 0 0 {name=l105 sig_type=std_logic lab=g3}
C {lab_pin.sym} 3200 230 0 0 {name=l106 sig_type=std_logic lab=vss}
T {route to two slice groups} 3240 190 0 0 0.2 0.2 {}
T {window buffer, high from EN to STOP} 3600 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -360 0 0 {name=Mwpa l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -390 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 -330 0 1 {name=l108 sig_type=std_logic lab=wn}
C {lab_pin.sym} 3580 -360 0 0 {name=l109 sig_type=std_logic lab=en_fast}
C {lab_pin.sym} 3620 -360 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {on in idle, only the fall of wn is timed} 3660 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=Mwna l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l111 sig_type=std_logic lab=wn}
C {lab_pin.sym} 3620 -170 0 1 {name=l112 sig_type=std_logic lab=wm}
C {lab_pin.sym} 3580 -200 0 0 {name=l113 sig_type=std_logic lab=en_fast}
C {lab_pin.sym} 3620 -200 0 1 {name=l114 sig_type=std_logic lab=vss}
T {stacked pair, drives the header and window gates} 3660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -40 0 0 {name=Mwnb l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -70 0 1 {name=l115 sig_type=std_logic lab=wm}
C {lab_pin.sym} 3620 -10 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 -40 0 0 {name=l117 sig_type=std_logic lab=en_fast}
C {lab_pin.sym} 3620 -40 0 1 {name=l118 sig_type=std_logic lab=vss}
T {second off device in idle} 3660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 280 0 0 {name=Mwqb l=0.13u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 250 0 1 {name=l123 sig_type=std_logic lab=vdg}
C {lab_pin.sym} 3620 310 0 1 {name=l124 sig_type=std_logic lab=win}
C {lab_pin.sym} 3580 280 0 0 {name=l125 sig_type=std_logic lab=wn}
C {lab_pin.sym} 3620 280 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {window pull-up on the header rail, 56 um for swing at slow, wider adds burst energy} 3660 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 440 0 0 {name=Mwn l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 410 0 1 {name=l127 sig_type=std_logic lab=win}
C {lab_pin.sym} 3620 470 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 440 0 0 {name=l129 sig_type=std_logic lab=wn}
C {lab_pin.sym} 3620 440 0 1 {name=l130 sig_type=std_logic lab=vss}
T {holds win low in idle, STOP edge untimed} 3660 430 0 0 0.2 0.2 {}
C {capa.sym} 4100 -280 0 0 {name=Cwwn m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 4100 -310 0 0 {name=l131 sig_type=std_logic lab=wn}
C {lab_pin.sym} 4100 -250 0 0 {name=l132 sig_type=std_logic lab=vss}
T {route to the header and window gates} 4140 -290 0 0 0.2 0.2 {}
C {capa.sym} 4100 -120 0 0 {name=Cwwm m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 4100 -150 0 0 {name=l133 sig_type=std_logic lab=wm}
C {lab_pin.sym} 4100 -90 0 0 {name=l134 sig_type=std_logic lab=vss}
T {stack node} 4140 -130 0 0 0.2 0.2 {}
C {capa.sym} 4100 200 0 0 {name=Cwwin m=1 value=25f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 4100 170 0 0 {name=l137 sig_type=std_logic lab=win}
C {lab_pin.sym} 4100 230 0 0 {name=l138 sig_type=std_logic lab=vss}
T {route to three cascode gates} 4140 190 0 0 0.2 0.2 {}
