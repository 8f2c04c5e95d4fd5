v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -700 0 0 {name=p1 lab=A}
C {ipin.sym} -1000 -670 0 0 {name=p2 lab=EN}
C {ipin.sym} -1000 -640 0 0 {name=p3 lab=POL}
C {ipin.sym} -1000 -610 0 0 {name=p4 lab=PD}
C {ipin.sym} -1000 -580 0 0 {name=p5 lab=VBND}
C {ipin.sym} -1000 -550 0 0 {name=p6 lab=VBPD}
C {opin.sym} -1000 -520 0 0 {name=p7 lab=PG}
C {opin.sym} -1000 -490 0 0 {name=p8 lab=NG}
C {iopin.sym} -1000 -460 0 0 {name=p9 lab=VDD}
C {iopin.sym} -1000 -430 0 0 {name=p10 lab=VSS}
T {enable decode} -800 -820 0 0 0.3 0.3 {}
T {pgon = EN and POL and not PD, ngon = EN and not POL and not PD} -800 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -700 0 0 {name=MPA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -670 0 1 {name=l1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -820 -700 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} -780 -730 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -700 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -730 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -620 -700 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} -580 -670 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -700 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -570 0 0 {name=MPA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -540 0 1 {name=l9 sig_type=std_logic lab=polb}
C {lab_pin.sym} -820 -570 0 0 {name=l10 sig_type=std_logic lab=POL}
C {lab_pin.sym} -780 -600 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 -570 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -570 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -600 0 1 {name=l13 sig_type=std_logic lab=polb}
C {lab_pin.sym} -620 -570 0 0 {name=l14 sig_type=std_logic lab=POL}
C {lab_pin.sym} -580 -540 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -570 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -440 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -410 0 1 {name=l17 sig_type=std_logic lab=pgoff}
C {lab_pin.sym} -820 -440 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} -780 -470 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 -440 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -440 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -410 0 1 {name=l21 sig_type=std_logic lab=pgoff}
C {lab_pin.sym} -620 -440 0 0 {name=l22 sig_type=std_logic lab=POL}
C {lab_pin.sym} -580 -470 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -440 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -310 0 0 {name=MPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -280 0 1 {name=l25 sig_type=std_logic lab=pgoff}
C {lab_pin.sym} -820 -310 0 0 {name=l26 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -780 -340 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 -310 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -310 0 0 {name=MNB1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -340 0 1 {name=l29 sig_type=std_logic lab=pgoff}
C {lab_pin.sym} -620 -310 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} -580 -280 0 1 {name=l31 sig_type=std_logic lab=pb1}
C {lab_pin.sym} -580 -310 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -180 0 0 {name=MNB2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -210 0 1 {name=l33 sig_type=std_logic lab=pb1}
C {lab_pin.sym} -820 -180 0 0 {name=l34 sig_type=std_logic lab=POL}
C {lab_pin.sym} -780 -150 0 1 {name=l35 sig_type=std_logic lab=pb2}
C {lab_pin.sym} -780 -180 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -180 0 0 {name=MNB3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -210 0 1 {name=l37 sig_type=std_logic lab=pb2}
C {lab_pin.sym} -620 -180 0 0 {name=l38 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -580 -150 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -180 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -50 0 0 {name=MPB4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -20 0 1 {name=l41 sig_type=std_logic lab=pgon}
C {lab_pin.sym} -820 -50 0 0 {name=l42 sig_type=std_logic lab=pgoff}
C {lab_pin.sym} -780 -80 0 1 {name=l43 sig_type=std_logic lab=pbs}
C {lab_pin.sym} -780 -50 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -50 0 0 {name=MNB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -80 0 1 {name=l45 sig_type=std_logic lab=pgon}
C {lab_pin.sym} -620 -50 0 0 {name=l46 sig_type=std_logic lab=pgoff}
C {lab_pin.sym} -580 -20 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -50 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 80 0 0 {name=MPC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 110 0 1 {name=l49 sig_type=std_logic lab=ngoff}
C {lab_pin.sym} -820 80 0 0 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} -780 50 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 80 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 80 0 0 {name=MPC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 110 0 1 {name=l53 sig_type=std_logic lab=ngoff}
C {lab_pin.sym} -620 80 0 0 {name=l54 sig_type=std_logic lab=polb}
C {lab_pin.sym} -580 50 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 80 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 210 0 0 {name=MPC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 240 0 1 {name=l57 sig_type=std_logic lab=ngoff}
C {lab_pin.sym} -820 210 0 0 {name=l58 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -780 180 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 210 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 210 0 0 {name=MNC1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 180 0 1 {name=l61 sig_type=std_logic lab=ngoff}
C {lab_pin.sym} -620 210 0 0 {name=l62 sig_type=std_logic lab=EN}
C {lab_pin.sym} -580 240 0 1 {name=l63 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -580 210 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 340 0 0 {name=MNC2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 310 0 1 {name=l65 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -820 340 0 0 {name=l66 sig_type=std_logic lab=polb}
C {lab_pin.sym} -780 370 0 1 {name=l67 sig_type=std_logic lab=nb2}
C {lab_pin.sym} -780 340 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 340 0 0 {name=MNC3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 310 0 1 {name=l69 sig_type=std_logic lab=nb2}
C {lab_pin.sym} -620 340 0 0 {name=l70 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -580 370 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 340 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 470 0 0 {name=MPC4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 500 0 1 {name=l73 sig_type=std_logic lab=ngon}
C {lab_pin.sym} -820 470 0 0 {name=l74 sig_type=std_logic lab=ngoff}
C {lab_pin.sym} -780 440 0 1 {name=l75 sig_type=std_logic lab=nbs}
C {lab_pin.sym} -780 470 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 470 0 0 {name=MNC4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 440 0 1 {name=l77 sig_type=std_logic lab=ngon}
C {lab_pin.sym} -620 470 0 0 {name=l78 sig_type=std_logic lab=ngoff}
C {lab_pin.sym} -580 500 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 470 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {true and complement of A} -380 -820 0 0 0.3 0.3 {}
T {at and an switch together and feed both polarities, at also fires the width delay. Every rising-edge device has 0.5 um2 of gate} -380 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -700 0 0 {name=MPF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -670 0 1 {name=l81 sig_type=std_logic lab=ab}
C {lab_pin.sym} -400 -700 0 0 {name=l82 sig_type=std_logic lab=A}
C {lab_pin.sym} -360 -730 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -360 -700 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -700 0 0 {name=MNF1 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -730 0 1 {name=l85 sig_type=std_logic lab=ab}
C {lab_pin.sym} -200 -700 0 0 {name=l86 sig_type=std_logic lab=A}
C {lab_pin.sym} -160 -670 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -700 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -570 0 0 {name=MPF2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -540 0 1 {name=l89 sig_type=std_logic lab=at}
C {lab_pin.sym} -400 -570 0 0 {name=l90 sig_type=std_logic lab=ab}
C {lab_pin.sym} -360 -600 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -360 -570 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -570 0 0 {name=MNF2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -600 0 1 {name=l93 sig_type=std_logic lab=at}
C {lab_pin.sym} -200 -570 0 0 {name=l94 sig_type=std_logic lab=ab}
C {lab_pin.sym} -160 -540 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -570 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -440 0 0 {name=MPF4 l=0.13u w=3.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -410 0 1 {name=l97 sig_type=std_logic lab=ab2}
C {lab_pin.sym} -400 -440 0 0 {name=l98 sig_type=std_logic lab=at}
C {lab_pin.sym} -360 -470 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -360 -440 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -440 0 0 {name=MNF4 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -470 0 1 {name=l101 sig_type=std_logic lab=ab2}
C {lab_pin.sym} -200 -440 0 0 {name=l102 sig_type=std_logic lab=at}
C {lab_pin.sym} -160 -410 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -440 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -310 0 0 {name=MPF5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -280 0 1 {name=l105 sig_type=std_logic lab=at2}
C {lab_pin.sym} -400 -310 0 0 {name=l106 sig_type=std_logic lab=ab2}
C {lab_pin.sym} -360 -340 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -360 -310 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -310 0 0 {name=MNF5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -340 0 1 {name=l109 sig_type=std_logic lab=at2}
C {lab_pin.sym} -200 -310 0 0 {name=l110 sig_type=std_logic lab=ab2}
C {lab_pin.sym} -160 -280 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -310 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -180 0 0 {name=MNF3 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -210 0 1 {name=l113 sig_type=std_logic lab=an}
C {lab_pin.sym} -400 -180 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -360 -150 0 1 {name=l115 sig_type=std_logic lab=ab2}
C {lab_pin.sym} -360 -180 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -180 0 0 {name=MPF3 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -150 0 1 {name=l117 sig_type=std_logic lab=an}
C {lab_pin.sym} -200 -180 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -210 0 1 {name=l119 sig_type=std_logic lab=ab2}
C {lab_pin.sym} -160 -180 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {width delay} 40 -820 0 0 0.3 0.3 {}
T {the resized delay_line stage scaled: starvers 1.2 times, switches and static inverter a half and a third, loaded by the Ad pair} 40 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -700 0 0 {name=MPW1 l=0.25u w=56u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -670 0 1 {name=l121 sig_type=std_logic lab=wp}
C {lab_pin.sym} 20 -700 0 0 {name=l122 sig_type=std_logic lab=VBPD}
C {lab_pin.sym} 60 -730 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -700 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -700 0 0 {name=MPWK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -670 0 1 {name=l125 sig_type=std_logic lab=wp}
C {lab_pin.sym} 220 -700 0 0 {name=l126 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 260 -730 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -700 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -570 0 0 {name=MPW2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -540 0 1 {name=l129 sig_type=std_logic lab=ws}
C {lab_pin.sym} 20 -570 0 0 {name=l130 sig_type=std_logic lab=at}
C {lab_pin.sym} 60 -600 0 1 {name=l131 sig_type=std_logic lab=wp}
C {lab_pin.sym} 60 -570 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -570 0 0 {name=MNW2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -600 0 1 {name=l133 sig_type=std_logic lab=ws}
C {lab_pin.sym} 220 -570 0 0 {name=l134 sig_type=std_logic lab=at}
C {lab_pin.sym} 260 -540 0 1 {name=l135 sig_type=std_logic lab=wn}
C {lab_pin.sym} 260 -570 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -440 0 0 {name=MNW1 l=0.4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -470 0 1 {name=l137 sig_type=std_logic lab=wn}
C {lab_pin.sym} 20 -440 0 0 {name=l138 sig_type=std_logic lab=VBND}
C {lab_pin.sym} 60 -410 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -440 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -440 0 0 {name=MPW3 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -410 0 1 {name=l141 sig_type=std_logic lab=ad}
C {lab_pin.sym} 220 -440 0 0 {name=l142 sig_type=std_logic lab=ws}
C {lab_pin.sym} 260 -470 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -440 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -310 0 0 {name=MNW3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -340 0 1 {name=l145 sig_type=std_logic lab=ad}
C {lab_pin.sym} 20 -310 0 0 {name=l146 sig_type=std_logic lab=ws}
C {lab_pin.sym} 60 -280 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -310 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {true and complement of Ad} 460 -820 0 0 0.3 0.3 {}
T {built like the pair of A, so the end edges match the start edges} 460 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -700 0 0 {name=MPD1 l=0.13u w=3.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -670 0 1 {name=l149 sig_type=std_logic lab=adb}
C {lab_pin.sym} 440 -700 0 0 {name=l150 sig_type=std_logic lab=ad}
C {lab_pin.sym} 480 -730 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -700 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -700 0 0 {name=MND1 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -730 0 1 {name=l153 sig_type=std_logic lab=adb}
C {lab_pin.sym} 640 -700 0 0 {name=l154 sig_type=std_logic lab=ad}
C {lab_pin.sym} 680 -670 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -700 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -570 0 0 {name=MPD2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -540 0 1 {name=l157 sig_type=std_logic lab=dt}
C {lab_pin.sym} 440 -570 0 0 {name=l158 sig_type=std_logic lab=adb}
C {lab_pin.sym} 480 -600 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -570 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -570 0 0 {name=MND2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -600 0 1 {name=l161 sig_type=std_logic lab=dt}
C {lab_pin.sym} 640 -570 0 0 {name=l162 sig_type=std_logic lab=adb}
C {lab_pin.sym} 680 -540 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -570 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -440 0 0 {name=MND3 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -470 0 1 {name=l165 sig_type=std_logic lab=dn}
C {lab_pin.sym} 440 -440 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -410 0 1 {name=l167 sig_type=std_logic lab=adb}
C {lab_pin.sym} 480 -440 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -440 0 0 {name=MPD3 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -410 0 1 {name=l169 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 -440 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -470 0 1 {name=l171 sig_type=std_logic lab=adb}
C {lab_pin.sym} 680 -440 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {PG start step} 880 -820 0 0 0.3 0.3 {}
T {pgx rises with A, critical edges through the signal device with a wide static enable device at the rail} 880 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -700 0 0 {name=MNG1 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -730 0 1 {name=l173 sig_type=std_logic lab=pgx1}
C {lab_pin.sym} 860 -700 0 0 {name=l174 sig_type=std_logic lab=at2}
C {lab_pin.sym} 900 -670 0 1 {name=l175 sig_type=std_logic lab=pgs1}
C {lab_pin.sym} 900 -700 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -700 0 0 {name=MNG2 l=0.13u w=14u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -730 0 1 {name=l177 sig_type=std_logic lab=pgs1}
C {lab_pin.sym} 1060 -700 0 0 {name=l178 sig_type=std_logic lab=pgon}
C {lab_pin.sym} 1100 -670 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -700 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -570 0 0 {name=MPG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -540 0 1 {name=l181 sig_type=std_logic lab=pgx1}
C {lab_pin.sym} 860 -570 0 0 {name=l182 sig_type=std_logic lab=at2}
C {lab_pin.sym} 900 -600 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -570 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -570 0 0 {name=MPG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -540 0 1 {name=l185 sig_type=std_logic lab=pgx1}
C {lab_pin.sym} 1060 -570 0 0 {name=l186 sig_type=std_logic lab=pgon}
C {lab_pin.sym} 1100 -600 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -570 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -440 0 0 {name=MPG3 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -410 0 1 {name=l189 sig_type=std_logic lab=pgx}
C {lab_pin.sym} 860 -440 0 0 {name=l190 sig_type=std_logic lab=pgx1}
C {lab_pin.sym} 900 -470 0 1 {name=l191 sig_type=std_logic lab=pgs2}
C {lab_pin.sym} 900 -440 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -440 0 0 {name=MPG4 l=0.13u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -410 0 1 {name=l193 sig_type=std_logic lab=pgs2}
C {lab_pin.sym} 1060 -440 0 0 {name=l194 sig_type=std_logic lab=pgoff}
C {lab_pin.sym} 1100 -470 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -440 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -310 0 0 {name=MNG3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -340 0 1 {name=l197 sig_type=std_logic lab=pgx}
C {lab_pin.sym} 860 -310 0 0 {name=l198 sig_type=std_logic lab=pgx1}
C {lab_pin.sym} 900 -280 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -310 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -310 0 0 {name=MNG4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -340 0 1 {name=l201 sig_type=std_logic lab=pgx}
C {lab_pin.sym} 1060 -310 0 0 {name=l202 sig_type=std_logic lab=pgoff}
C {lab_pin.sym} 1100 -280 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -310 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {PG end step} 1300 -820 0 0 0.3 0.3 {}
T {pgy falls with Ad, critical edges on single devices, small restore devices} 1300 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=MPG5 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -670 0 1 {name=l205 sig_type=std_logic lab=pgy1}
C {lab_pin.sym} 1280 -700 0 0 {name=l206 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1320 -730 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -700 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=MPG6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -670 0 1 {name=l209 sig_type=std_logic lab=pgy1}
C {lab_pin.sym} 1480 -700 0 0 {name=l210 sig_type=std_logic lab=pgon}
C {lab_pin.sym} 1520 -730 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -700 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -570 0 0 {name=MNG5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -600 0 1 {name=l213 sig_type=std_logic lab=pgy1}
C {lab_pin.sym} 1280 -570 0 0 {name=l214 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1320 -540 0 1 {name=l215 sig_type=std_logic lab=pgs3}
C {lab_pin.sym} 1320 -570 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -570 0 0 {name=MNG6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -600 0 1 {name=l217 sig_type=std_logic lab=pgs3}
C {lab_pin.sym} 1480 -570 0 0 {name=l218 sig_type=std_logic lab=pgon}
C {lab_pin.sym} 1520 -540 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -570 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -440 0 0 {name=MNG7 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 1 {name=l221 sig_type=std_logic lab=pgy}
C {lab_pin.sym} 1280 -440 0 0 {name=l222 sig_type=std_logic lab=pgy1}
C {lab_pin.sym} 1320 -410 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -440 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -440 0 0 {name=MNG8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -470 0 1 {name=l225 sig_type=std_logic lab=pgy}
C {lab_pin.sym} 1480 -440 0 0 {name=l226 sig_type=std_logic lab=pgoff}
C {lab_pin.sym} 1520 -410 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -440 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -310 0 0 {name=MPG7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 1 {name=l229 sig_type=std_logic lab=pgy}
C {lab_pin.sym} 1280 -310 0 0 {name=l230 sig_type=std_logic lab=pgy1}
C {lab_pin.sym} 1320 -340 0 1 {name=l231 sig_type=std_logic lab=pgs4}
C {lab_pin.sym} 1320 -310 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -310 0 0 {name=MPG8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l233 sig_type=std_logic lab=pgs4}
C {lab_pin.sym} 1480 -310 0 0 {name=l234 sig_type=std_logic lab=pgoff}
C {lab_pin.sym} 1520 -340 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -310 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {PG output stage} 1720 -820 0 0 0.3 0.3 {}
T {the pulse is formed here only: pgx opens the switch, pgy closes it through a small PMOS, so the closing edge is slow and the switch's channel charge leaves it gradually} 1720 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -700 0 0 {name=MNG9 l=0.13u w=44u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -730 0 1 {name=l237 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1700 -700 0 0 {name=l238 sig_type=std_logic lab=pgx}
C {lab_pin.sym} 1740 -670 0 1 {name=l239 sig_type=std_logic lab=pgs5}
C {lab_pin.sym} 1740 -700 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -700 0 0 {name=MNG10 l=0.13u w=44u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -730 0 1 {name=l241 sig_type=std_logic lab=pgs5}
C {lab_pin.sym} 1900 -700 0 0 {name=l242 sig_type=std_logic lab=pgy}
C {lab_pin.sym} 1940 -670 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 -700 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -570 0 0 {name=MPG9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -540 0 1 {name=l245 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1700 -570 0 0 {name=l246 sig_type=std_logic lab=pgx}
C {lab_pin.sym} 1740 -600 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 -570 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -570 0 0 {name=MPG10 l=0.13u w=10u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -540 0 1 {name=l249 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1900 -570 0 0 {name=l250 sig_type=std_logic lab=pgy}
C {lab_pin.sym} 1940 -600 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 -570 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {NG start step} 2140 -820 0 0 0.3 0.3 {}
T {mirror of the PG start step, with a narrower signal PMOS so NG starts later than PG by the sources' own skew} 2140 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -700 0 0 {name=MPN1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -670 0 1 {name=l253 sig_type=std_logic lab=ngx1}
C {lab_pin.sym} 2120 -700 0 0 {name=l254 sig_type=std_logic lab=an}
C {lab_pin.sym} 2160 -730 0 1 {name=l255 sig_type=std_logic lab=nns1}
C {lab_pin.sym} 2160 -700 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -700 0 0 {name=MPN2 l=0.13u w=20u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -670 0 1 {name=l257 sig_type=std_logic lab=nns1}
C {lab_pin.sym} 2320 -700 0 0 {name=l258 sig_type=std_logic lab=ngoff}
C {lab_pin.sym} 2360 -730 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 -700 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -570 0 0 {name=MNN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -600 0 1 {name=l261 sig_type=std_logic lab=ngx1}
C {lab_pin.sym} 2120 -570 0 0 {name=l262 sig_type=std_logic lab=an}
C {lab_pin.sym} 2160 -540 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 -570 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -570 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -600 0 1 {name=l265 sig_type=std_logic lab=ngx1}
C {lab_pin.sym} 2320 -570 0 0 {name=l266 sig_type=std_logic lab=ngoff}
C {lab_pin.sym} 2360 -540 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 -570 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -440 0 0 {name=MNN3 l=0.13u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -470 0 1 {name=l269 sig_type=std_logic lab=ngx}
C {lab_pin.sym} 2120 -440 0 0 {name=l270 sig_type=std_logic lab=ngx1}
C {lab_pin.sym} 2160 -410 0 1 {name=l271 sig_type=std_logic lab=nns2}
C {lab_pin.sym} 2160 -440 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -440 0 0 {name=MNN4 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -470 0 1 {name=l273 sig_type=std_logic lab=nns2}
C {lab_pin.sym} 2320 -440 0 0 {name=l274 sig_type=std_logic lab=ngon}
C {lab_pin.sym} 2360 -410 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 -440 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -310 0 0 {name=MPN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -280 0 1 {name=l277 sig_type=std_logic lab=ngx}
C {lab_pin.sym} 2120 -310 0 0 {name=l278 sig_type=std_logic lab=ngx1}
C {lab_pin.sym} 2160 -340 0 1 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 -310 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -310 0 0 {name=MPN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -280 0 1 {name=l281 sig_type=std_logic lab=ngx}
C {lab_pin.sym} 2320 -310 0 0 {name=l282 sig_type=std_logic lab=ngon}
C {lab_pin.sym} 2360 -340 0 1 {name=l283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 -310 0 1 {name=l284 sig_type=std_logic lab=VDD}
T {NG end step} 2560 -820 0 0 0.3 0.3 {}
T {mirror of the PG end step} 2560 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -700 0 0 {name=MNN5 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -730 0 1 {name=l285 sig_type=std_logic lab=ngy1}
C {lab_pin.sym} 2540 -700 0 0 {name=l286 sig_type=std_logic lab=dt}
C {lab_pin.sym} 2580 -670 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -700 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -700 0 0 {name=MNN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -730 0 1 {name=l289 sig_type=std_logic lab=ngy1}
C {lab_pin.sym} 2740 -700 0 0 {name=l290 sig_type=std_logic lab=ngoff}
C {lab_pin.sym} 2780 -670 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 -700 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -570 0 0 {name=MPN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -540 0 1 {name=l293 sig_type=std_logic lab=ngy1}
C {lab_pin.sym} 2540 -570 0 0 {name=l294 sig_type=std_logic lab=dt}
C {lab_pin.sym} 2580 -600 0 1 {name=l295 sig_type=std_logic lab=nns3}
C {lab_pin.sym} 2580 -570 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -570 0 0 {name=MPN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -540 0 1 {name=l297 sig_type=std_logic lab=nns3}
C {lab_pin.sym} 2740 -570 0 0 {name=l298 sig_type=std_logic lab=ngoff}
C {lab_pin.sym} 2780 -600 0 1 {name=l299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -570 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -440 0 0 {name=MPN7 l=0.13u w=16u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -410 0 1 {name=l301 sig_type=std_logic lab=ngy}
C {lab_pin.sym} 2540 -440 0 0 {name=l302 sig_type=std_logic lab=ngy1}
C {lab_pin.sym} 2580 -470 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 -440 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -440 0 0 {name=MPN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -410 0 1 {name=l305 sig_type=std_logic lab=ngy}
C {lab_pin.sym} 2740 -440 0 0 {name=l306 sig_type=std_logic lab=ngon}
C {lab_pin.sym} 2780 -470 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -440 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -310 0 0 {name=MNN7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -340 0 1 {name=l309 sig_type=std_logic lab=ngy}
C {lab_pin.sym} 2540 -310 0 0 {name=l310 sig_type=std_logic lab=ngy1}
C {lab_pin.sym} 2580 -280 0 1 {name=l311 sig_type=std_logic lab=nns4}
C {lab_pin.sym} 2580 -310 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -310 0 0 {name=MNN8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -340 0 1 {name=l313 sig_type=std_logic lab=nns4}
C {lab_pin.sym} 2740 -310 0 0 {name=l314 sig_type=std_logic lab=ngon}
C {lab_pin.sym} 2780 -280 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 -310 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {NG output stage} 2980 -820 0 0 0.3 0.3 {}
T {NOR of the two steps, PMOS stack opens the NMOS switch, a small NMOS closes it slowly} 2980 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -700 0 0 {name=MPN9 l=0.13u w=60u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3000 -670 0 1 {name=l317 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2960 -700 0 0 {name=l318 sig_type=std_logic lab=ngx}
C {lab_pin.sym} 3000 -730 0 1 {name=l319 sig_type=std_logic lab=nns5}
C {lab_pin.sym} 3000 -700 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -700 0 0 {name=MPN10 l=0.13u w=60u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 -670 0 1 {name=l321 sig_type=std_logic lab=nns5}
C {lab_pin.sym} 3160 -700 0 0 {name=l322 sig_type=std_logic lab=ngy}
C {lab_pin.sym} 3200 -730 0 1 {name=l323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 -700 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 -570 0 0 {name=MNN9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 -600 0 1 {name=l325 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2960 -570 0 0 {name=l326 sig_type=std_logic lab=ngy}
C {lab_pin.sym} 3000 -540 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3000 -570 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -570 0 0 {name=MNN10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 -600 0 1 {name=l329 sig_type=std_logic lab=NG}
C {lab_pin.sym} 3160 -570 0 0 {name=l330 sig_type=std_logic lab=ngx}
C {lab_pin.sym} 3200 -540 0 1 {name=l331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 -570 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1350 0 0 {name=MPB5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 1380 0 1 {name=l333 sig_type=std_logic lab=pbs}
C {lab_pin.sym} -820 1350 0 0 {name=l334 sig_type=std_logic lab=PD}
C {lab_pin.sym} -780 1320 0 1 {name=l335 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 1350 0 1 {name=l336 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1870 0 0 {name=MPC5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 1900 0 1 {name=l337 sig_type=std_logic lab=nbs}
C {lab_pin.sym} -820 1870 0 0 {name=l338 sig_type=std_logic lab=PD}
C {lab_pin.sym} -780 1840 0 1 {name=l339 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 1870 0 1 {name=l340 sig_type=std_logic lab=VDD}
T {PD in series with the enable inverters, so they leak as a stack in power-down} -800 720 0 0 0.2 0.2 {}
