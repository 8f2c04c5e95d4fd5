v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=A}
C {ipin.sym} -900 -670 0 0 {name=p2 lab=EN}
C {ipin.sym} -900 -640 0 0 {name=p3 lab=POL}
C {ipin.sym} -900 -610 0 0 {name=p4 lab=VBND}
C {ipin.sym} -900 -580 0 0 {name=p5 lab=VBPD}
C {opin.sym} -900 -550 0 0 {name=p6 lab=PG}
C {opin.sym} -900 -520 0 0 {name=p7 lab=NG}
C {iopin.sym} -900 -490 0 0 {name=p8 lab=VDD}
C {iopin.sym} -900 -460 0 0 {name=p9 lab=VSS}
T {fast pair from A} -700 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -360 0 0 {name=MPF1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -390 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 -360 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} -580 -330 0 1 {name=l12 sig_type=std_logic lab=ab}
C {lab_pin.sym} -580 -360 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -240 0 0 {name=MNF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -270 0 1 {name=l14 sig_type=std_logic lab=ab}
C {lab_pin.sym} -620 -240 0 0 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} -580 -210 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -240 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -360 0 0 {name=MPF2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -390 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -460 -360 0 0 {name=l19 sig_type=std_logic lab=ab}
C {lab_pin.sym} -420 -330 0 1 {name=l20 sig_type=std_logic lab=at}
C {lab_pin.sym} -420 -360 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -240 0 0 {name=MNF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -270 0 1 {name=l22 sig_type=std_logic lab=at}
C {lab_pin.sym} -460 -240 0 0 {name=l23 sig_type=std_logic lab=ab}
C {lab_pin.sym} -420 -210 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 -240 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -120 0 0 {name=MNF3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -150 0 1 {name=l26 sig_type=std_logic lab=an}
C {lab_pin.sym} -460 -120 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -90 0 1 {name=l28 sig_type=std_logic lab=ab}
C {lab_pin.sym} -420 -120 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 0 0 0 {name=MPF3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -30 0 1 {name=l30 sig_type=std_logic lab=ab}
C {lab_pin.sym} -460 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 30 0 1 {name=l32 sig_type=std_logic lab=an}
C {lab_pin.sym} -420 0 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {pass gate matches the second inverter,|so at and an switch together} -700 40 0 0 0.2 0.2 {}
T {VBPD is not used: only the falling edge of sd sets the width} -700 100 0 0 0.2 0.2 {}
T {width delay} -700 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 260 0 0 {name=MPW1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 230 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 260 0 0 {name=l35 sig_type=std_logic lab=A}
C {lab_pin.sym} -580 290 0 1 {name=l36 sig_type=std_logic lab=sd}
C {lab_pin.sym} -580 260 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 380 0 0 {name=MNW1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 350 0 1 {name=l38 sig_type=std_logic lab=sd}
C {lab_pin.sym} -620 380 0 0 {name=l39 sig_type=std_logic lab=A}
C {lab_pin.sym} -580 410 0 1 {name=l40 sig_type=std_logic lab=sn}
C {lab_pin.sym} -580 380 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 500 0 0 {name=MNW2 l=0.4u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 470 0 1 {name=l42 sig_type=std_logic lab=sn}
C {lab_pin.sym} -620 500 0 0 {name=l43 sig_type=std_logic lab=VBND}
C {lab_pin.sym} -580 530 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 500 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 320 0 0 {name=MPW3 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 290 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -460 320 0 0 {name=l47 sig_type=std_logic lab=sd}
C {lab_pin.sym} -420 350 0 1 {name=l48 sig_type=std_logic lab=ad}
C {lab_pin.sym} -420 320 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 440 0 0 {name=MNW3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 410 0 1 {name=l50 sig_type=std_logic lab=ad}
C {lab_pin.sym} -460 440 0 0 {name=l51 sig_type=std_logic lab=sd}
C {lab_pin.sym} -420 470 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 440 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {starver 2.4u/0.4u on VBND, 0.8 times the delay line's,|sets the width. At 3.6u the pulse died|40 mV above the typical 100 ps setting.} -700 580 0 0 0.2 0.2 {}
T {delayed pair from Ad} -260 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 320 0 0 {name=MPD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 290 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 320 0 0 {name=l55 sig_type=std_logic lab=ad}
C {lab_pin.sym} -180 350 0 1 {name=l56 sig_type=std_logic lab=adb}
C {lab_pin.sym} -180 320 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 440 0 0 {name=MND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 410 0 1 {name=l58 sig_type=std_logic lab=adb}
C {lab_pin.sym} -220 440 0 0 {name=l59 sig_type=std_logic lab=ad}
C {lab_pin.sym} -180 470 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 440 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 320 0 0 {name=MPD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 290 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 320 0 0 {name=l63 sig_type=std_logic lab=adb}
C {lab_pin.sym} -20 350 0 1 {name=l64 sig_type=std_logic lab=dt}
C {lab_pin.sym} -20 320 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 440 0 0 {name=MND2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 410 0 1 {name=l66 sig_type=std_logic lab=dt}
C {lab_pin.sym} -60 440 0 0 {name=l67 sig_type=std_logic lab=adb}
C {lab_pin.sym} -20 470 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 440 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 560 0 0 {name=MND3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 530 0 1 {name=l70 sig_type=std_logic lab=dn}
C {lab_pin.sym} -60 560 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 590 0 1 {name=l72 sig_type=std_logic lab=adb}
C {lab_pin.sym} -20 560 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 680 0 0 {name=MPD3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 650 0 1 {name=l74 sig_type=std_logic lab=adb}
C {lab_pin.sym} -60 680 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 710 0 1 {name=l76 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 680 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {enable decode} -700 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 820 0 0 {name=MPE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 790 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 820 0 0 {name=l79 sig_type=std_logic lab=POL}
C {lab_pin.sym} -580 850 0 1 {name=l80 sig_type=std_logic lab=polb}
C {lab_pin.sym} -580 820 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 940 0 0 {name=MNE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 910 0 1 {name=l82 sig_type=std_logic lab=polb}
C {lab_pin.sym} -620 940 0 0 {name=l83 sig_type=std_logic lab=POL}
C {lab_pin.sym} -580 970 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 940 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 820 0 0 {name=MPE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 790 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -460 820 0 0 {name=l87 sig_type=std_logic lab=EN}
C {lab_pin.sym} -420 850 0 1 {name=l88 sig_type=std_logic lab=enpb}
C {lab_pin.sym} -420 820 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 820 0 0 {name=MPE3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 790 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -340 820 0 0 {name=l91 sig_type=std_logic lab=POL}
C {lab_pin.sym} -300 850 0 1 {name=l92 sig_type=std_logic lab=enpb}
C {lab_pin.sym} -300 820 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 940 0 0 {name=MNE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 910 0 1 {name=l94 sig_type=std_logic lab=enpb}
C {lab_pin.sym} -460 940 0 0 {name=l95 sig_type=std_logic lab=EN}
C {lab_pin.sym} -420 970 0 1 {name=l96 sig_type=std_logic lab=pstack}
C {lab_pin.sym} -420 940 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 1060 0 0 {name=MNE3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 1030 0 1 {name=l98 sig_type=std_logic lab=pstack}
C {lab_pin.sym} -460 1060 0 0 {name=l99 sig_type=std_logic lab=POL}
C {lab_pin.sym} -420 1090 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 1060 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 820 0 0 {name=MPE4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 790 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 820 0 0 {name=l103 sig_type=std_logic lab=enpb}
C {lab_pin.sym} -180 850 0 1 {name=l104 sig_type=std_logic lab=enp}
C {lab_pin.sym} -180 820 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 940 0 0 {name=MNE4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 910 0 1 {name=l106 sig_type=std_logic lab=enp}
C {lab_pin.sym} -220 940 0 0 {name=l107 sig_type=std_logic lab=enpb}
C {lab_pin.sym} -180 970 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 940 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 820 0 0 {name=MPE5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 790 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 820 0 0 {name=l111 sig_type=std_logic lab=EN}
C {lab_pin.sym} -20 850 0 1 {name=l112 sig_type=std_logic lab=ennb}
C {lab_pin.sym} -20 820 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 820 0 0 {name=MPE6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 790 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 820 0 0 {name=l115 sig_type=std_logic lab=polb}
C {lab_pin.sym} 100 850 0 1 {name=l116 sig_type=std_logic lab=ennb}
C {lab_pin.sym} 100 820 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 940 0 0 {name=MNE5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 910 0 1 {name=l118 sig_type=std_logic lab=ennb}
C {lab_pin.sym} -60 940 0 0 {name=l119 sig_type=std_logic lab=EN}
C {lab_pin.sym} -20 970 0 1 {name=l120 sig_type=std_logic lab=nstack}
C {lab_pin.sym} -20 940 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 1060 0 0 {name=MNE6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1030 0 1 {name=l122 sig_type=std_logic lab=nstack}
C {lab_pin.sym} -60 1060 0 0 {name=l123 sig_type=std_logic lab=polb}
C {lab_pin.sym} -20 1090 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1060 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {enp = EN and POL, ennb = not (EN and not POL)} -200 1140 0 0 0.2 0.2 {}
T {PG = NAND(at, dn, enp)} 200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=MPG1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -330 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -300 0 0 {name=l127 sig_type=std_logic lab=at}
C {lab_pin.sym} 260 -270 0 1 {name=l128 sig_type=std_logic lab=pgc}
C {lab_pin.sym} 260 -300 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -300 0 0 {name=MPG2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -300 0 0 {name=l131 sig_type=std_logic lab=dn}
C {lab_pin.sym} 380 -270 0 1 {name=l132 sig_type=std_logic lab=pgc}
C {lab_pin.sym} 380 -300 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=MPG3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -300 0 0 {name=l135 sig_type=std_logic lab=enp}
C {lab_pin.sym} 500 -270 0 1 {name=l136 sig_type=std_logic lab=pgc}
C {lab_pin.sym} 500 -300 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -180 0 0 {name=MNG1 l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -210 0 1 {name=l138 sig_type=std_logic lab=pgc}
C {lab_pin.sym} 220 -180 0 0 {name=l139 sig_type=std_logic lab=at}
C {lab_pin.sym} 260 -150 0 1 {name=l140 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 260 -180 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -60 0 0 {name=MNG2 l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -90 0 1 {name=l142 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 220 -60 0 0 {name=l143 sig_type=std_logic lab=dn}
C {lab_pin.sym} 260 -30 0 1 {name=l144 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 260 -60 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=MNG3 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l146 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 220 60 0 0 {name=l147 sig_type=std_logic lab=enp}
C {lab_pin.sym} 260 90 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 60 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=MPPT1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -300 0 0 {name=l151 sig_type=std_logic lab=pgc}
C {lab_pin.sym} 660 -270 0 1 {name=l152 sig_type=std_logic lab=pg1b}
C {lab_pin.sym} 660 -300 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -180 0 0 {name=MNPT1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -210 0 1 {name=l154 sig_type=std_logic lab=pg1b}
C {lab_pin.sym} 620 -180 0 0 {name=l155 sig_type=std_logic lab=pgc}
C {lab_pin.sym} 660 -150 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -180 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPPT2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l159 sig_type=std_logic lab=pg1b}
C {lab_pin.sym} 820 -270 0 1 {name=l160 sig_type=std_logic lab=pg2b}
C {lab_pin.sym} 820 -300 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MNPT2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 1 {name=l162 sig_type=std_logic lab=pg2b}
C {lab_pin.sym} 780 -180 0 0 {name=l163 sig_type=std_logic lab=pg1b}
C {lab_pin.sym} 820 -150 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -180 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=MPPT3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -300 0 0 {name=l167 sig_type=std_logic lab=pg2b}
C {lab_pin.sym} 980 -270 0 1 {name=l168 sig_type=std_logic lab=pg3b}
C {lab_pin.sym} 980 -300 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -180 0 0 {name=MNPT3 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -210 0 1 {name=l170 sig_type=std_logic lab=pg3b}
C {lab_pin.sym} 940 -180 0 0 {name=l171 sig_type=std_logic lab=pg2b}
C {lab_pin.sym} 980 -150 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -180 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -300 0 0 {name=MPPT4 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -330 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -300 0 0 {name=l175 sig_type=std_logic lab=pg3b}
C {lab_pin.sym} 1140 -270 0 1 {name=l176 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1140 -300 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -180 0 0 {name=MNPT4 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -210 0 1 {name=l178 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1100 -180 0 0 {name=l179 sig_type=std_logic lab=pg3b}
C {lab_pin.sym} 1140 -150 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -180 0 1 {name=l181 sig_type=std_logic lab=VSS}
T {fan-out about two into the 156 fF PMOS switch gate} 600 -60 0 0 0.2 0.2 {}
T {NG = NOR(an, dt, ennb)} 200 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 300 0 0 {name=MPN3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 300 0 0 {name=l183 sig_type=std_logic lab=ennb}
C {lab_pin.sym} 260 330 0 1 {name=l184 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 260 300 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 420 0 0 {name=MPN2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 390 0 1 {name=l186 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 220 420 0 0 {name=l187 sig_type=std_logic lab=dt}
C {lab_pin.sym} 260 450 0 1 {name=l188 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 260 420 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 540 0 0 {name=MPN1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 510 0 1 {name=l190 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 220 540 0 0 {name=l191 sig_type=std_logic lab=an}
C {lab_pin.sym} 260 570 0 1 {name=l192 sig_type=std_logic lab=ngc}
C {lab_pin.sym} 260 540 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 660 0 0 {name=MNN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 630 0 1 {name=l194 sig_type=std_logic lab=ngc}
C {lab_pin.sym} 220 660 0 0 {name=l195 sig_type=std_logic lab=an}
C {lab_pin.sym} 260 690 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 660 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 660 0 0 {name=MNN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l198 sig_type=std_logic lab=ngc}
C {lab_pin.sym} 340 660 0 0 {name=l199 sig_type=std_logic lab=dt}
C {lab_pin.sym} 380 690 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 660 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 660 0 0 {name=MNN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 630 0 1 {name=l202 sig_type=std_logic lab=ngc}
C {lab_pin.sym} 460 660 0 0 {name=l203 sig_type=std_logic lab=ennb}
C {lab_pin.sym} 500 690 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 660 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 420 0 0 {name=MPNT1 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 390 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 420 0 0 {name=l207 sig_type=std_logic lab=ngc}
C {lab_pin.sym} 660 450 0 1 {name=l208 sig_type=std_logic lab=ng1b}
C {lab_pin.sym} 660 420 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 540 0 0 {name=MNNT1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 510 0 1 {name=l210 sig_type=std_logic lab=ng1b}
C {lab_pin.sym} 620 540 0 0 {name=l211 sig_type=std_logic lab=ngc}
C {lab_pin.sym} 660 570 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 540 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 420 0 0 {name=MPNT2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 420 0 0 {name=l215 sig_type=std_logic lab=ng1b}
C {lab_pin.sym} 820 450 0 1 {name=l216 sig_type=std_logic lab=ng2b}
C {lab_pin.sym} 820 420 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 540 0 0 {name=MNNT2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 510 0 1 {name=l218 sig_type=std_logic lab=ng2b}
C {lab_pin.sym} 780 540 0 0 {name=l219 sig_type=std_logic lab=ng1b}
C {lab_pin.sym} 820 570 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 540 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 420 0 0 {name=MPNT3 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 390 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 420 0 0 {name=l223 sig_type=std_logic lab=ng2b}
C {lab_pin.sym} 980 450 0 1 {name=l224 sig_type=std_logic lab=ng3b}
C {lab_pin.sym} 980 420 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 540 0 0 {name=MNNT3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 510 0 1 {name=l226 sig_type=std_logic lab=ng3b}
C {lab_pin.sym} 940 540 0 0 {name=l227 sig_type=std_logic lab=ng2b}
C {lab_pin.sym} 980 570 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 540 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 420 0 0 {name=MPNT4 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 390 0 1 {name=l230 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 420 0 0 {name=l231 sig_type=std_logic lab=ng3b}
C {lab_pin.sym} 1140 450 0 1 {name=l232 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1140 420 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 540 0 0 {name=MNNT4 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 510 0 1 {name=l234 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1100 540 0 0 {name=l235 sig_type=std_logic lab=ng3b}
C {lab_pin.sym} 1140 570 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 540 0 1 {name=l237 sig_type=std_logic lab=VSS}
T {fan-out about two into the 72 fF NMOS switch gate.|NT1 is skewed to trim the NG width.} 600 660 0 0 0.2 0.2 {}
