v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=TRIG}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=DATA}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=MODE}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=GATE}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=PD}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=VPPM}
C {opin.sym} -400 -360 0 0 {name=p7 lab=TOUT}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=VSS}
T {power-down and trigger input} 0 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPPDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNPDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l5 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 10 0 1 {name=l6 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 70 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -100 0 0 {name=MPRST l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -100 0 0 {name=l9 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 160 -130 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -70 0 1 {name=l11 sig_type=std_logic lab=rst}
C {lab_pin.sym} 160 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 40 0 0 {name=MNRST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 40 0 0 {name=l13 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 160 10 0 1 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 160 70 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 40 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -100 0 0 {name=MPTRGA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 -100 0 0 {name=l17 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 370 -130 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 -70 0 1 {name=l19 sig_type=std_logic lab=trigb}
C {lab_pin.sym} 370 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 -100 0 0 {name=MPTRGB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -100 0 0 {name=l21 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 510 -130 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 510 -70 0 1 {name=l23 sig_type=std_logic lab=trigb}
C {lab_pin.sym} 510 -100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 40 0 0 {name=MNTRGA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 330 40 0 0 {name=l25 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 370 10 0 1 {name=l26 sig_type=std_logic lab=trigb}
C {lab_pin.sym} 370 70 0 1 {name=l27 sig_type=std_logic lab=trg_x}
C {lab_pin.sym} 370 40 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 490 40 0 0 {name=MNTRGB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 40 0 0 {name=l29 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 510 10 0 1 {name=l30 sig_type=std_logic lab=trg_x}
C {lab_pin.sym} 510 70 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 40 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -100 0 0 {name=MPERLY l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 610 -100 0 0 {name=l33 sig_type=std_logic lab=trigb}
C {lab_pin.sym} 650 -130 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 -70 0 1 {name=l35 sig_type=std_logic lab=early}
C {lab_pin.sym} 650 -100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 40 0 0 {name=MNERLY l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 610 40 0 0 {name=l37 sig_type=std_logic lab=trigb}
C {lab_pin.sym} 650 10 0 1 {name=l38 sig_type=std_logic lab=early}
C {lab_pin.sym} 650 70 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 40 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {PD blocks TRIG at the first gate} 350 200 0 0 0.25 0.25 {}
T {2:1 mux and OOK gate} 840 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -100 0 0 {name=MPSELEA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -100 0 0 {name=l41 sig_type=std_logic lab=early}
C {lab_pin.sym} 860 -130 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -70 0 1 {name=l43 sig_type=std_logic lab=ne}
C {lab_pin.sym} 860 -100 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -100 0 0 {name=MPSELEB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -100 0 0 {name=l45 sig_type=std_logic lab=sele}
C {lab_pin.sym} 1000 -130 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -70 0 1 {name=l47 sig_type=std_logic lab=ne}
C {lab_pin.sym} 1000 -100 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 40 0 0 {name=MNSELEA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 40 0 0 {name=l49 sig_type=std_logic lab=early}
C {lab_pin.sym} 860 10 0 1 {name=l50 sig_type=std_logic lab=ne}
C {lab_pin.sym} 860 70 0 1 {name=l51 sig_type=std_logic lab=sele_x}
C {lab_pin.sym} 860 40 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 40 0 0 {name=MNSELEB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 40 0 0 {name=l53 sig_type=std_logic lab=sele}
C {lab_pin.sym} 1000 10 0 1 {name=l54 sig_type=std_logic lab=sele_x}
C {lab_pin.sym} 1000 70 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 40 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -100 0 0 {name=MPSELLA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -100 0 0 {name=l57 sig_type=std_logic lab=late}
C {lab_pin.sym} 1140 -130 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -70 0 1 {name=l59 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1140 -100 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -100 0 0 {name=MPSELLB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -100 0 0 {name=l61 sig_type=std_logic lab=sell}
C {lab_pin.sym} 1280 -130 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -70 0 1 {name=l63 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1280 -100 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 40 0 0 {name=MNSELLA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 40 0 0 {name=l65 sig_type=std_logic lab=late}
C {lab_pin.sym} 1140 10 0 1 {name=l66 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1140 70 0 1 {name=l67 sig_type=std_logic lab=sell_x}
C {lab_pin.sym} 1140 40 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 40 0 0 {name=MNSELLB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 40 0 0 {name=l69 sig_type=std_logic lab=sell}
C {lab_pin.sym} 1280 10 0 1 {name=l70 sig_type=std_logic lab=sell_x}
C {lab_pin.sym} 1280 70 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 40 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MPMUXA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l73 sig_type=std_logic lab=ne}
C {lab_pin.sym} 1420 -130 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -70 0 1 {name=l75 sig_type=std_logic lab=mux}
C {lab_pin.sym} 1420 -100 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -100 0 0 {name=MPMUXB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -100 0 0 {name=l77 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1560 -130 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 -70 0 1 {name=l79 sig_type=std_logic lab=mux}
C {lab_pin.sym} 1560 -100 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 40 0 0 {name=MNMUXA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 40 0 0 {name=l81 sig_type=std_logic lab=ne}
C {lab_pin.sym} 1420 10 0 1 {name=l82 sig_type=std_logic lab=mux}
C {lab_pin.sym} 1420 70 0 1 {name=l83 sig_type=std_logic lab=mux_x}
C {lab_pin.sym} 1420 40 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 40 0 0 {name=MNMUXB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 40 0 0 {name=l85 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1560 10 0 1 {name=l86 sig_type=std_logic lab=mux_x}
C {lab_pin.sym} 1560 70 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 40 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -100 0 0 {name=MPDRV1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -100 0 0 {name=l89 sig_type=std_logic lab=mux}
C {lab_pin.sym} 1700 -130 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -70 0 1 {name=l91 sig_type=std_logic lab=toutb}
C {lab_pin.sym} 1700 -100 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 40 0 0 {name=MNDRV1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 40 0 0 {name=l93 sig_type=std_logic lab=mux}
C {lab_pin.sym} 1700 10 0 1 {name=l94 sig_type=std_logic lab=toutb}
C {lab_pin.sym} 1700 70 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 40 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -100 0 0 {name=MPDRV2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -100 0 0 {name=l97 sig_type=std_logic lab=toutb}
C {lab_pin.sym} 1840 -130 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 -70 0 1 {name=l99 sig_type=std_logic lab=TOUT}
C {lab_pin.sym} 1840 -100 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 40 0 0 {name=MNDRV2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 40 0 0 {name=l101 sig_type=std_logic lab=toutb}
C {lab_pin.sym} 1840 10 0 1 {name=l102 sig_type=std_logic lab=TOUT}
C {lab_pin.sym} 1840 70 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 40 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {4u/2u driver, 32 ps rise into the delay line input} 1680 200 0 0 0.25 0.25 {}
T {offset bias, switched off in power-down} 0 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MPDIO l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 460 0 0 {name=l105 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 430 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 490 0 1 {name=l107 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 460 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MNFIX l=5.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 740 0 0 {name=l109 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 710 0 1 {name=l110 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 770 0 1 {name=l111 sig_type=std_logic lab=bias_x}
C {lab_pin.sym} 20 740 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 740 0 0 {name=MNVPPM l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 740 0 0 {name=l113 sig_type=std_logic lab=VPPM}
C {lab_pin.sym} 160 710 0 1 {name=l114 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 160 770 0 1 {name=l115 sig_type=std_logic lab=bias_x}
C {lab_pin.sym} 160 740 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 940 0 0 {name=MNSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 940 0 0 {name=l117 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 160 910 0 1 {name=l118 sig_type=std_logic lab=bias_x}
C {lab_pin.sym} 160 970 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 940 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 460 0 0 {name=MPMIR l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 460 0 0 {name=l121 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 430 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 490 0 1 {name=l123 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 460 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 740 0 0 {name=MNDIO l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 740 0 0 {name=l125 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 710 0 1 {name=l126 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 770 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 740 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 460 0 0 {name=MPCLP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 460 0 0 {name=l129 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 440 430 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 490 0 1 {name=l131 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 460 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 740 0 0 {name=MNCLP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 740 0 0 {name=l133 sig_type=std_logic lab=rst}
C {lab_pin.sym} 440 710 0 1 {name=l134 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 770 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 740 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {MNFIX 0.5u/5.8u, about 12 uA, keeps the late trigger toggling at VPPM = 0 (420 ps)} 0 1080 0 0 0.25 0.25 {}
T {MNVPPM 1u/1u takes the offset to 200 ps at VPPM = VDD, 300 ps near 0.54 V} 0 1120 0 0 0.25 0.25 {}
T {offset delay, both edges starved} 630 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 460 0 0 {name=MPST1S l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 610 460 0 0 {name=l137 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 650 430 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 490 0 1 {name=l139 sig_type=std_logic lab=st1_p}
C {lab_pin.sym} 650 460 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 600 0 0 {name=MPST1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 610 600 0 0 {name=l141 sig_type=std_logic lab=early}
C {lab_pin.sym} 650 570 0 1 {name=l142 sig_type=std_logic lab=st1_p}
C {lab_pin.sym} 650 630 0 1 {name=l143 sig_type=std_logic lab=d1}
C {lab_pin.sym} 650 600 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 740 0 0 {name=MNST1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 610 740 0 0 {name=l145 sig_type=std_logic lab=early}
C {lab_pin.sym} 650 710 0 1 {name=l146 sig_type=std_logic lab=d1}
C {lab_pin.sym} 650 770 0 1 {name=l147 sig_type=std_logic lab=st1_n}
C {lab_pin.sym} 650 740 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 880 0 0 {name=MNST1S l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 610 880 0 0 {name=l149 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 650 850 0 1 {name=l150 sig_type=std_logic lab=st1_n}
C {lab_pin.sym} 650 910 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 880 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 770 600 0 0 {name=MPST1R l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 750 600 0 0 {name=l153 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 790 570 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 790 630 0 1 {name=l155 sig_type=std_logic lab=d1}
C {lab_pin.sym} 790 600 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 910 600 0 0 {name=MPSQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 600 0 0 {name=l157 sig_type=std_logic lab=d1}
C {lab_pin.sym} 930 570 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 930 630 0 1 {name=l159 sig_type=std_logic lab=d2}
C {lab_pin.sym} 930 600 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 740 0 0 {name=MNSQ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 890 740 0 0 {name=l161 sig_type=std_logic lab=d1}
C {lab_pin.sym} 930 710 0 1 {name=l162 sig_type=std_logic lab=d2}
C {lab_pin.sym} 930 770 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 930 740 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 460 0 0 {name=MPST2S l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 460 0 0 {name=l165 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1070 430 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1070 490 0 1 {name=l167 sig_type=std_logic lab=st2_p}
C {lab_pin.sym} 1070 460 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 600 0 0 {name=MPST2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 600 0 0 {name=l169 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1070 570 0 1 {name=l170 sig_type=std_logic lab=st2_p}
C {lab_pin.sym} 1070 630 0 1 {name=l171 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1070 600 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 740 0 0 {name=MNST2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 740 0 0 {name=l173 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1070 710 0 1 {name=l174 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1070 770 0 1 {name=l175 sig_type=std_logic lab=st2_n}
C {lab_pin.sym} 1070 740 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 880 0 0 {name=MNST2S l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 880 0 0 {name=l177 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1070 850 0 1 {name=l178 sig_type=std_logic lab=st2_n}
C {lab_pin.sym} 1070 910 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 880 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 600 0 0 {name=MPST2R l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 600 0 0 {name=l181 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1210 570 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1210 630 0 1 {name=l183 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1210 600 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1330 600 0 0 {name=MPSQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1310 600 0 0 {name=l185 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1350 570 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1350 630 0 1 {name=l187 sig_type=std_logic lab=late}
C {lab_pin.sym} 1350 600 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1330 740 0 0 {name=MNSQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 740 0 0 {name=l189 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1350 710 0 1 {name=l190 sig_type=std_logic lab=late}
C {lab_pin.sym} 1350 770 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1350 740 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {starving devices 1:1 with the diodes at L 0.5u so they stay saturated at full current} 630 1080 0 0 0.25 0.25 {}
T {pull-ups hold the starved nodes in power-down} 630 1120 0 0 0.25 0.25 {}
T {slot select: early for an OOK one or a PPM zero, late for a PPM one, both gated by GATE} 0 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPDIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l193 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 20 1370 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1430 0 1 {name=l195 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 20 1400 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MNDIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1540 0 0 {name=l197 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 20 1510 0 1 {name=l198 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 20 1570 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1400 0 0 {name=MPDIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1400 0 0 {name=l201 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 160 1370 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 1430 0 1 {name=l203 sig_type=std_logic lab=data_i}
C {lab_pin.sym} 160 1400 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1540 0 0 {name=MNDIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1540 0 0 {name=l205 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 160 1510 0 1 {name=l206 sig_type=std_logic lab=data_i}
C {lab_pin.sym} 160 1570 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 1540 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1400 0 0 {name=MPMOD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1400 0 0 {name=l209 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 300 1370 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1430 0 1 {name=l211 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 300 1400 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1540 0 0 {name=MNMOD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1540 0 0 {name=l213 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 300 1510 0 1 {name=l214 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 300 1570 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1540 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1400 0 0 {name=MPMOD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1400 0 0 {name=l217 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 440 1370 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1430 0 1 {name=l219 sig_type=std_logic lab=mode_i}
C {lab_pin.sym} 440 1400 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1540 0 0 {name=MNMOD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1540 0 0 {name=l221 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 440 1510 0 1 {name=l222 sig_type=std_logic lab=mode_i}
C {lab_pin.sym} 440 1570 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1540 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1400 0 0 {name=MPGIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1400 0 0 {name=l225 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 580 1370 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1430 0 1 {name=l227 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 580 1400 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1540 0 0 {name=MNGIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1540 0 0 {name=l229 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 580 1510 0 1 {name=l230 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 580 1570 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1540 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 770 1400 0 0 {name=MPXNRA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 750 1400 0 0 {name=l233 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 790 1370 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 790 1430 0 1 {name=l235 sig_type=std_logic lab=xnr_p}
C {lab_pin.sym} 790 1400 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 910 1400 0 0 {name=MPXNRB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 1400 0 0 {name=l237 sig_type=std_logic lab=data_i}
C {lab_pin.sym} 930 1370 0 1 {name=l238 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 930 1430 0 1 {name=l239 sig_type=std_logic lab=xnr_p}
C {lab_pin.sym} 930 1400 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1400 0 0 {name=MPXNRA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 1400 0 0 {name=l241 sig_type=std_logic lab=mode_i}
C {lab_pin.sym} 1070 1370 0 1 {name=l242 sig_type=std_logic lab=xnr_p}
C {lab_pin.sym} 1070 1430 0 1 {name=l243 sig_type=std_logic lab=early_d_b}
C {lab_pin.sym} 1070 1400 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 1400 0 0 {name=MPXNRB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 1400 0 0 {name=l245 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 1210 1370 0 1 {name=l246 sig_type=std_logic lab=xnr_p}
C {lab_pin.sym} 1210 1430 0 1 {name=l247 sig_type=std_logic lab=early_d_b}
C {lab_pin.sym} 1210 1400 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 1540 0 0 {name=MNXNRA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 750 1540 0 0 {name=l249 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 790 1510 0 1 {name=l250 sig_type=std_logic lab=early_d_b}
C {lab_pin.sym} 790 1570 0 1 {name=l251 sig_type=std_logic lab=xnr_x1}
C {lab_pin.sym} 790 1540 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 1540 0 0 {name=MNXNRB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 890 1540 0 0 {name=l253 sig_type=std_logic lab=data_i}
C {lab_pin.sym} 930 1510 0 1 {name=l254 sig_type=std_logic lab=xnr_x1}
C {lab_pin.sym} 930 1570 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 930 1540 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1540 0 0 {name=MNXNRA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 1540 0 0 {name=l257 sig_type=std_logic lab=mode_i}
C {lab_pin.sym} 1070 1510 0 1 {name=l258 sig_type=std_logic lab=early_d_b}
C {lab_pin.sym} 1070 1570 0 1 {name=l259 sig_type=std_logic lab=xnr_x2}
C {lab_pin.sym} 1070 1540 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 1540 0 0 {name=MNXNRB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 1540 0 0 {name=l261 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 1210 1510 0 1 {name=l262 sig_type=std_logic lab=xnr_x2}
C {lab_pin.sym} 1210 1570 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1210 1540 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1330 1400 0 0 {name=MPEGTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1310 1400 0 0 {name=l265 sig_type=std_logic lab=early_d_b}
C {lab_pin.sym} 1350 1370 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1350 1430 0 1 {name=l267 sig_type=std_logic lab=egt_x}
C {lab_pin.sym} 1350 1400 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1470 1400 0 0 {name=MPEGTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1450 1400 0 0 {name=l269 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1490 1370 0 1 {name=l270 sig_type=std_logic lab=egt_x}
C {lab_pin.sym} 1490 1430 0 1 {name=l271 sig_type=std_logic lab=early_d}
C {lab_pin.sym} 1490 1400 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1330 1540 0 0 {name=MNEGTA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 1540 0 0 {name=l273 sig_type=std_logic lab=early_d_b}
C {lab_pin.sym} 1350 1510 0 1 {name=l274 sig_type=std_logic lab=early_d}
C {lab_pin.sym} 1350 1570 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1350 1540 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 1540 0 0 {name=MNEGTB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1450 1540 0 0 {name=l277 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1490 1510 0 1 {name=l278 sig_type=std_logic lab=early_d}
C {lab_pin.sym} 1490 1570 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1490 1540 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1610 1400 0 0 {name=MPLTDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1590 1400 0 0 {name=l281 sig_type=std_logic lab=mode_i}
C {lab_pin.sym} 1630 1370 0 1 {name=l282 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1630 1430 0 1 {name=l283 sig_type=std_logic lab=late_d_b}
C {lab_pin.sym} 1630 1400 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1400 0 0 {name=MPLTDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1730 1400 0 0 {name=l285 sig_type=std_logic lab=data_i}
C {lab_pin.sym} 1770 1370 0 1 {name=l286 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 1430 0 1 {name=l287 sig_type=std_logic lab=late_d_b}
C {lab_pin.sym} 1770 1400 0 1 {name=l288 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 1540 0 0 {name=MNLTDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1590 1540 0 0 {name=l289 sig_type=std_logic lab=mode_i}
C {lab_pin.sym} 1630 1510 0 1 {name=l290 sig_type=std_logic lab=late_d_b}
C {lab_pin.sym} 1630 1570 0 1 {name=l291 sig_type=std_logic lab=ltd_x}
C {lab_pin.sym} 1630 1540 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1540 0 0 {name=MNLTDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 1540 0 0 {name=l293 sig_type=std_logic lab=data_i}
C {lab_pin.sym} 1770 1510 0 1 {name=l294 sig_type=std_logic lab=ltd_x}
C {lab_pin.sym} 1770 1570 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 1540 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1890 1400 0 0 {name=MPLGTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 1400 0 0 {name=l297 sig_type=std_logic lab=late_d_b}
C {lab_pin.sym} 1910 1370 0 1 {name=l298 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1910 1430 0 1 {name=l299 sig_type=std_logic lab=lgt_x}
C {lab_pin.sym} 1910 1400 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2030 1400 0 0 {name=MPLGTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2010 1400 0 0 {name=l301 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 2050 1370 0 1 {name=l302 sig_type=std_logic lab=lgt_x}
C {lab_pin.sym} 2050 1430 0 1 {name=l303 sig_type=std_logic lab=late_d}
C {lab_pin.sym} 2050 1400 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1890 1540 0 0 {name=MNLGTA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 1540 0 0 {name=l305 sig_type=std_logic lab=late_d_b}
C {lab_pin.sym} 1910 1510 0 1 {name=l306 sig_type=std_logic lab=late_d}
C {lab_pin.sym} 1910 1570 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1910 1540 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 1540 0 0 {name=MNLGTB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2010 1540 0 0 {name=l309 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 2050 1510 0 1 {name=l310 sig_type=std_logic lab=late_d}
C {lab_pin.sym} 2050 1570 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2050 1540 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {retime clock, rising when late falls, so the select moves only while both mux inputs are low} 0 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPCK l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l313 sig_type=std_logic lab=late}
C {lab_pin.sym} 20 1970 0 1 {name=l314 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2030 0 1 {name=l315 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 2000 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=MNCK l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2140 0 0 {name=l317 sig_type=std_logic lab=late}
C {lab_pin.sym} 20 2110 0 1 {name=l318 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 2170 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2140 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2000 0 0 {name=MPCKB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2000 0 0 {name=l321 sig_type=std_logic lab=ck}
C {lab_pin.sym} 160 1970 0 1 {name=l322 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 2030 0 1 {name=l323 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 160 2000 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 2140 0 0 {name=MNCKB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2140 0 0 {name=l325 sig_type=std_logic lab=ck}
C {lab_pin.sym} 160 2110 0 1 {name=l326 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 160 2170 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 2140 0 1 {name=l328 sig_type=std_logic lab=VSS}
T {ESEL flop, cleared through the master in power-down} 350 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 2000 0 0 {name=MPESELM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 2000 0 0 {name=l329 sig_type=std_logic lab=ck}
C {lab_pin.sym} 370 1970 0 1 {name=l330 sig_type=std_logic lab=esel_m}
C {lab_pin.sym} 370 2030 0 1 {name=l331 sig_type=std_logic lab=early_d}
C {lab_pin.sym} 370 2000 0 1 {name=l332 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 2140 0 0 {name=MNESELM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 330 2140 0 0 {name=l333 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 370 2110 0 1 {name=l334 sig_type=std_logic lab=early_d}
C {lab_pin.sym} 370 2170 0 1 {name=l335 sig_type=std_logic lab=esel_m}
C {lab_pin.sym} 370 2140 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 2000 0 0 {name=MPESELMNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 2000 0 0 {name=l337 sig_type=std_logic lab=esel_m}
C {lab_pin.sym} 510 1970 0 1 {name=l338 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 510 2030 0 1 {name=l339 sig_type=std_logic lab=esel_mb}
C {lab_pin.sym} 510 2000 0 1 {name=l340 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 2000 0 0 {name=MPESELMNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 610 2000 0 0 {name=l341 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 650 1970 0 1 {name=l342 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 2030 0 1 {name=l343 sig_type=std_logic lab=esel_mb}
C {lab_pin.sym} 650 2000 0 1 {name=l344 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 490 2140 0 0 {name=MNESELMNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 2140 0 0 {name=l345 sig_type=std_logic lab=esel_m}
C {lab_pin.sym} 510 2110 0 1 {name=l346 sig_type=std_logic lab=esel_mb}
C {lab_pin.sym} 510 2170 0 1 {name=l347 sig_type=std_logic lab=eselmn_x}
C {lab_pin.sym} 510 2140 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 2140 0 0 {name=MNESELMNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 610 2140 0 0 {name=l349 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 650 2110 0 1 {name=l350 sig_type=std_logic lab=eselmn_x}
C {lab_pin.sym} 650 2170 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 2140 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 770 2000 0 0 {name=MPESELMF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 750 2000 0 0 {name=l353 sig_type=std_logic lab=esel_mb}
C {lab_pin.sym} 790 1970 0 1 {name=l354 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 790 2030 0 1 {name=l355 sig_type=std_logic lab=esel_mf}
C {lab_pin.sym} 790 2000 0 1 {name=l356 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 2140 0 0 {name=MNESELMF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 750 2140 0 0 {name=l357 sig_type=std_logic lab=esel_mb}
C {lab_pin.sym} 790 2110 0 1 {name=l358 sig_type=std_logic lab=esel_mf}
C {lab_pin.sym} 790 2170 0 1 {name=l359 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 790 2140 0 1 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 910 2000 0 0 {name=MPESELMH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 2000 0 0 {name=l361 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 930 1970 0 1 {name=l362 sig_type=std_logic lab=esel_m}
C {lab_pin.sym} 930 2030 0 1 {name=l363 sig_type=std_logic lab=esel_mf}
C {lab_pin.sym} 930 2000 0 1 {name=l364 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 2140 0 0 {name=MNESELMH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 890 2140 0 0 {name=l365 sig_type=std_logic lab=ck}
C {lab_pin.sym} 930 2110 0 1 {name=l366 sig_type=std_logic lab=esel_mf}
C {lab_pin.sym} 930 2170 0 1 {name=l367 sig_type=std_logic lab=esel_m}
C {lab_pin.sym} 930 2140 0 1 {name=l368 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 2000 0 0 {name=MPESELS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 2000 0 0 {name=l369 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1070 1970 0 1 {name=l370 sig_type=std_logic lab=esel_s}
C {lab_pin.sym} 1070 2030 0 1 {name=l371 sig_type=std_logic lab=esel_mb}
C {lab_pin.sym} 1070 2000 0 1 {name=l372 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 2140 0 0 {name=MNESELS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 2140 0 0 {name=l373 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1070 2110 0 1 {name=l374 sig_type=std_logic lab=esel_mb}
C {lab_pin.sym} 1070 2170 0 1 {name=l375 sig_type=std_logic lab=esel_s}
C {lab_pin.sym} 1070 2140 0 1 {name=l376 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 2000 0 0 {name=MPESELSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 2000 0 0 {name=l377 sig_type=std_logic lab=esel_s}
C {lab_pin.sym} 1210 1970 0 1 {name=l378 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1210 2030 0 1 {name=l379 sig_type=std_logic lab=sele}
C {lab_pin.sym} 1210 2000 0 1 {name=l380 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 2140 0 0 {name=MNESELSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 2140 0 0 {name=l381 sig_type=std_logic lab=esel_s}
C {lab_pin.sym} 1210 2110 0 1 {name=l382 sig_type=std_logic lab=sele}
C {lab_pin.sym} 1210 2170 0 1 {name=l383 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1210 2140 0 1 {name=l384 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1330 2000 0 0 {name=MPESELSF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1310 2000 0 0 {name=l385 sig_type=std_logic lab=sele}
C {lab_pin.sym} 1350 1970 0 1 {name=l386 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1350 2030 0 1 {name=l387 sig_type=std_logic lab=esel_qb}
C {lab_pin.sym} 1350 2000 0 1 {name=l388 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1330 2140 0 0 {name=MNESELSF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 2140 0 0 {name=l389 sig_type=std_logic lab=sele}
C {lab_pin.sym} 1350 2110 0 1 {name=l390 sig_type=std_logic lab=esel_qb}
C {lab_pin.sym} 1350 2170 0 1 {name=l391 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1350 2140 0 1 {name=l392 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1470 2000 0 0 {name=MPESELSH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1450 2000 0 0 {name=l393 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1490 1970 0 1 {name=l394 sig_type=std_logic lab=esel_s}
C {lab_pin.sym} 1490 2030 0 1 {name=l395 sig_type=std_logic lab=esel_qb}
C {lab_pin.sym} 1490 2000 0 1 {name=l396 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 2140 0 0 {name=MNESELSH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1450 2140 0 0 {name=l397 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1490 2110 0 1 {name=l398 sig_type=std_logic lab=esel_qb}
C {lab_pin.sym} 1490 2170 0 1 {name=l399 sig_type=std_logic lab=esel_s}
C {lab_pin.sym} 1490 2140 0 1 {name=l400 sig_type=std_logic lab=VSS}
T {LSEL flop, cleared through the master in power-down} 1680 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2000 0 0 {name=MPLSELM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 2000 0 0 {name=l401 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1700 1970 0 1 {name=l402 sig_type=std_logic lab=lsel_m}
C {lab_pin.sym} 1700 2030 0 1 {name=l403 sig_type=std_logic lab=late_d}
C {lab_pin.sym} 1700 2000 0 1 {name=l404 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2140 0 0 {name=MNLSELM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2140 0 0 {name=l405 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1700 2110 0 1 {name=l406 sig_type=std_logic lab=late_d}
C {lab_pin.sym} 1700 2170 0 1 {name=l407 sig_type=std_logic lab=lsel_m}
C {lab_pin.sym} 1700 2140 0 1 {name=l408 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2000 0 0 {name=MPLSELMNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2000 0 0 {name=l409 sig_type=std_logic lab=lsel_m}
C {lab_pin.sym} 1840 1970 0 1 {name=l410 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 2030 0 1 {name=l411 sig_type=std_logic lab=lsel_mb}
C {lab_pin.sym} 1840 2000 0 1 {name=l412 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 2000 0 0 {name=MPLSELMNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2000 0 0 {name=l413 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1980 1970 0 1 {name=l414 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 2030 0 1 {name=l415 sig_type=std_logic lab=lsel_mb}
C {lab_pin.sym} 1980 2000 0 1 {name=l416 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2140 0 0 {name=MNLSELMNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 2140 0 0 {name=l417 sig_type=std_logic lab=lsel_m}
C {lab_pin.sym} 1840 2110 0 1 {name=l418 sig_type=std_logic lab=lsel_mb}
C {lab_pin.sym} 1840 2170 0 1 {name=l419 sig_type=std_logic lab=lselmn_x}
C {lab_pin.sym} 1840 2140 0 1 {name=l420 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 2140 0 0 {name=MNLSELMNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2140 0 0 {name=l421 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1980 2110 0 1 {name=l422 sig_type=std_logic lab=lselmn_x}
C {lab_pin.sym} 1980 2170 0 1 {name=l423 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 2140 0 1 {name=l424 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2000 0 0 {name=MPLSELMF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 2000 0 0 {name=l425 sig_type=std_logic lab=lsel_mb}
C {lab_pin.sym} 2120 1970 0 1 {name=l426 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 2030 0 1 {name=l427 sig_type=std_logic lab=lsel_mf}
C {lab_pin.sym} 2120 2000 0 1 {name=l428 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2140 0 0 {name=MNLSELMF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2140 0 0 {name=l429 sig_type=std_logic lab=lsel_mb}
C {lab_pin.sym} 2120 2110 0 1 {name=l430 sig_type=std_logic lab=lsel_mf}
C {lab_pin.sym} 2120 2170 0 1 {name=l431 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2140 0 1 {name=l432 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2000 0 0 {name=MPLSELMH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2000 0 0 {name=l433 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2260 1970 0 1 {name=l434 sig_type=std_logic lab=lsel_m}
C {lab_pin.sym} 2260 2030 0 1 {name=l435 sig_type=std_logic lab=lsel_mf}
C {lab_pin.sym} 2260 2000 0 1 {name=l436 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2140 0 0 {name=MNLSELMH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2140 0 0 {name=l437 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2260 2110 0 1 {name=l438 sig_type=std_logic lab=lsel_mf}
C {lab_pin.sym} 2260 2170 0 1 {name=l439 sig_type=std_logic lab=lsel_m}
C {lab_pin.sym} 2260 2140 0 1 {name=l440 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 2000 0 0 {name=MPLSELS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 2000 0 0 {name=l441 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2400 1970 0 1 {name=l442 sig_type=std_logic lab=lsel_s}
C {lab_pin.sym} 2400 2030 0 1 {name=l443 sig_type=std_logic lab=lsel_mb}
C {lab_pin.sym} 2400 2000 0 1 {name=l444 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 2140 0 0 {name=MNLSELS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 2140 0 0 {name=l445 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2400 2110 0 1 {name=l446 sig_type=std_logic lab=lsel_mb}
C {lab_pin.sym} 2400 2170 0 1 {name=l447 sig_type=std_logic lab=lsel_s}
C {lab_pin.sym} 2400 2140 0 1 {name=l448 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2000 0 0 {name=MPLSELSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 2000 0 0 {name=l449 sig_type=std_logic lab=lsel_s}
C {lab_pin.sym} 2540 1970 0 1 {name=l450 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 2030 0 1 {name=l451 sig_type=std_logic lab=sell}
C {lab_pin.sym} 2540 2000 0 1 {name=l452 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2140 0 0 {name=MNLSELSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 2140 0 0 {name=l453 sig_type=std_logic lab=lsel_s}
C {lab_pin.sym} 2540 2110 0 1 {name=l454 sig_type=std_logic lab=sell}
C {lab_pin.sym} 2540 2170 0 1 {name=l455 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 2140 0 1 {name=l456 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 2000 0 0 {name=MPLSELSF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 2000 0 0 {name=l457 sig_type=std_logic lab=sell}
C {lab_pin.sym} 2680 1970 0 1 {name=l458 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 2030 0 1 {name=l459 sig_type=std_logic lab=lsel_qb}
C {lab_pin.sym} 2680 2000 0 1 {name=l460 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 2140 0 0 {name=MNLSELSF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 2140 0 0 {name=l461 sig_type=std_logic lab=sell}
C {lab_pin.sym} 2680 2110 0 1 {name=l462 sig_type=std_logic lab=lsel_qb}
C {lab_pin.sym} 2680 2170 0 1 {name=l463 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 2140 0 1 {name=l464 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2000 0 0 {name=MPLSELSH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 2000 0 0 {name=l465 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2820 1970 0 1 {name=l466 sig_type=std_logic lab=lsel_s}
C {lab_pin.sym} 2820 2030 0 1 {name=l467 sig_type=std_logic lab=lsel_qb}
C {lab_pin.sym} 2820 2000 0 1 {name=l468 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2140 0 0 {name=MNLSELSH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 2140 0 0 {name=l469 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2820 2110 0 1 {name=l470 sig_type=std_logic lab=lsel_qb}
C {lab_pin.sym} 2820 2170 0 1 {name=l471 sig_type=std_logic lab=lsel_s}
C {lab_pin.sym} 2820 2140 0 1 {name=l472 sig_type=std_logic lab=VSS}
