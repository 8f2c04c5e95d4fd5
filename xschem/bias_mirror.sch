v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 240 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {PD inverter} 160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 460 30 0 1 {name=l11 sig_type=std_logic lab=DLYB}
C {lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 sig_type=std_logic lab=DLYB}
C {lab_pin.sym} 640 0 0 0 {name=l14 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 680 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {threshold of the RC timer} 600 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l18 sig_type=std_logic lab=DLYB}
C {lab_pin.sym} 900 30 0 1 {name=l19 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 900 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1080 0 0 0 {name=l22 sig_type=std_logic lab=DLYB}
C {lab_pin.sym} 1120 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MN1A l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l26 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1340 30 0 1 {name=l27 sig_type=std_logic lab=NORM}
C {lab_pin.sym} 1340 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MN1B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 sig_type=std_logic lab=NORM}
C {lab_pin.sym} 1520 0 0 0 {name=l30 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1560 30 0 1 {name=l31 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1560 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MN1C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l33 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1740 0 0 0 {name=l34 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1780 30 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=MN1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l37 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1960 0 0 0 {name=l38 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 2000 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {BOOST high while PD and DLY are both low} 1920 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MI4P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l42 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 2220 30 0 1 {name=l43 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 2220 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 0 0 0 {name=MI4N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -30 0 1 {name=l45 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 2400 0 0 0 {name=l46 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 2440 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l49 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 230 0 1 {name=l51 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {gate-drain switch, carries no DC current, so the pin sits one VGS above VSS} -60 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=MR1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 170 0 1 {name=l53 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 200 200 0 0 {name=l54 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 240 230 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {50 uA reference diode} 160 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l57 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 420 200 0 0 {name=l58 sig_type=std_logic lab=PD}
C {lab_pin.sym} 460 230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 200 0 0 {name=MR3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l61 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 640 200 0 0 {name=l62 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 680 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {feeds the PMOS diode} 600 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 200 0 0 {name=MR4 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 200 0 0 {name=l66 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 900 230 0 1 {name=l67 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 900 200 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {PMOS reference diode} 820 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MR5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 200 0 0 {name=l70 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1120 230 0 1 {name=l71 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 1120 200 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 200 0 0 {name=MB1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 200 0 0 {name=l74 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 1340 230 0 1 {name=l75 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1340 200 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {50 uA feed} 1260 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=MB2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 170 0 1 {name=l77 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 200 0 0 {name=l78 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1560 230 0 1 {name=l79 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1560 200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {replica cascode, 56u/70 after trim} 1480 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MB3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 170 0 1 {name=l81 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1740 200 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 230 0 1 {name=l83 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1780 200 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {replica switch, 56u/70 after trim} 1700 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 200 0 0 {name=MB4 l=0.13u w=2.14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l85 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1960 200 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2000 230 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {replica source, 150u/70 after trim} 1920 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MB5 l=0.5u w=10u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 200 0 0 {name=l90 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 2220 230 0 1 {name=l91 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 2220 200 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {ten-times boost feed} 2140 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 200 0 0 {name=MB6 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 170 0 1 {name=l93 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 2400 200 0 0 {name=l94 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 2440 230 0 1 {name=l95 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2440 200 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB7 l=0.13u w=0.8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l97 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 400 0 0 {name=l98 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 430 0 1 {name=l99 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 20 400 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {ten-times replica} -60 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 400 0 0 {name=MB8 l=0.13u w=0.8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 370 0 1 {name=l101 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 200 400 0 0 {name=l102 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 240 430 0 1 {name=l103 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 240 400 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 400 0 0 {name=MB9 l=0.13u w=2.14u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 1 {name=l105 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 420 400 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 460 430 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 400 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 400 0 0 {name=MB10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 1 {name=l109 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 400 0 0 {name=l110 sig_type=std_logic lab=PD}
C {lab_pin.sym} 680 430 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 400 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {clamp in power-down} 600 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 400 0 0 {name=MC1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 400 0 0 {name=l114 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 900 430 0 1 {name=l115 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 900 400 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {50 uA feed} 820 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MC2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l117 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1080 400 0 0 {name=l118 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1120 430 0 1 {name=l119 sig_type=std_logic lab=NC0}
C {lab_pin.sym} 1120 400 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {replica cascode diode} 1040 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=MC7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l121 sig_type=std_logic lab=NC0}
C {lab_pin.sym} 1300 400 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 430 0 1 {name=l123 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 1340 400 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {matches the boost switch} 1260 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1540 400 0 0 {name=RC1 w=0.5e-6 l=5.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 370 0 1 {name=l125 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 1540 430 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 400 0 0 {name=MC3 l=0.5u w=10u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 370 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 400 0 0 {name=l128 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 1780 430 0 1 {name=l129 sig_type=std_logic lab=BC1}
C {lab_pin.sym} 1780 400 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 400 0 0 {name=MC4 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=l131 sig_type=std_logic lab=BC1}
C {lab_pin.sym} 1960 400 0 0 {name=l132 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 2000 430 0 1 {name=l133 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2000 400 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MC5 l=0.13u w=0.8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l135 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2180 400 0 0 {name=l136 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2220 430 0 1 {name=l137 sig_type=std_logic lab=BC2}
C {lab_pin.sym} 2220 400 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 400 0 0 {name=MC6 l=0.13u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 370 0 1 {name=l139 sig_type=std_logic lab=BC2}
C {lab_pin.sym} 2400 400 0 0 {name=l140 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 2440 430 0 1 {name=l141 sig_type=std_logic lab=BC3}
C {lab_pin.sym} 2440 400 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RC2 w=5e-6 l=5.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l143 sig_type=std_logic lab=BC3}
C {lab_pin.sym} 0 630 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 600 0 0 {name=MC10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 1 {name=l145 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 200 600 0 0 {name=l146 sig_type=std_logic lab=PD}
C {lab_pin.sym} 240 630 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 600 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=MP1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l149 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 600 0 0 {name=l150 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 460 630 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 600 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {50 uA sink} 380 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 600 0 0 {name=MP2 l=0.13u w=1.44u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 1 {name=l153 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 640 600 0 0 {name=l154 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 680 630 0 1 {name=l155 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 680 600 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {replica cascode, 120u/83 after trim} 600 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 600 0 0 {name=MP3 l=0.13u w=1.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l157 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 860 600 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 630 0 1 {name=l159 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 900 600 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {replica switch, 130u/83 after trim} 820 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=MP4 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 600 0 0 {name=l162 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 630 0 1 {name=l163 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1120 600 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {replica source, 500u/83 after trim} 1040 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 600 0 0 {name=MP5 l=0.5u w=5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 570 0 1 {name=l165 sig_type=std_logic lab=PBB1}
C {lab_pin.sym} 1300 600 0 0 {name=l166 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1340 630 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 600 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 600 0 0 {name=MP6 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 1 {name=l169 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 600 0 0 {name=l170 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1560 630 0 1 {name=l171 sig_type=std_logic lab=PBB1}
C {lab_pin.sym} 1560 600 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MP7 l=0.13u w=1.44u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 1 {name=l173 sig_type=std_logic lab=PBB2}
C {lab_pin.sym} 1740 600 0 0 {name=l174 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1780 630 0 1 {name=l175 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 600 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 600 0 0 {name=MP8 l=0.13u w=1.55u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l177 sig_type=std_logic lab=PBB3}
C {lab_pin.sym} 1960 600 0 0 {name=l178 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 2000 630 0 1 {name=l179 sig_type=std_logic lab=PBB2}
C {lab_pin.sym} 2000 600 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MP9 l=0.13u w=6.0u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 600 0 0 {name=l182 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2220 630 0 1 {name=l183 sig_type=std_logic lab=PBB3}
C {lab_pin.sym} 2220 600 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 600 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 570 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 600 0 0 {name=l186 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2440 630 0 1 {name=l187 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2440 600 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {clamp in power-down} 2360 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MQ1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l189 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -20 800 0 0 {name=l190 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 830 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 800 0 0 {name=MQ2 l=0.13u w=1.44u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 770 0 1 {name=l193 sig_type=std_logic lab=PC0}
C {lab_pin.sym} 200 800 0 0 {name=l194 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 240 830 0 1 {name=l195 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 240 800 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {replica cascode diode} 160 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 800 0 0 {name=MQ7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 770 0 1 {name=l197 sig_type=std_logic lab=PC1}
C {lab_pin.sym} 420 800 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 830 0 1 {name=l199 sig_type=std_logic lab=PC0}
C {lab_pin.sym} 460 800 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {matches the boost switch} 380 845 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 660 800 0 0 {name=RQ1 w=0.5e-6 l=5.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 770 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 830 0 1 {name=l202 sig_type=std_logic lab=PC1}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 800 0 0 {name=MQ3 l=0.5u w=5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l203 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 860 800 0 0 {name=l204 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 900 830 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 800 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MQ4 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l207 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1080 800 0 0 {name=l208 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1120 830 0 1 {name=l209 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 1120 800 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 800 0 0 {name=MQ5 l=0.13u w=1.44u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 770 0 1 {name=l211 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 1300 800 0 0 {name=l212 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1340 830 0 1 {name=l213 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1340 800 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 800 0 0 {name=MQ6 l=0.13u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 770 0 1 {name=l215 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 1520 800 0 0 {name=l216 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 1560 830 0 1 {name=l217 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 1560 800 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1760 800 0 0 {name=RQ2 w=5e-6 l=5.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 770 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 830 0 1 {name=l220 sig_type=std_logic lab=QB3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 800 0 0 {name=MQ10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 800 0 0 {name=l222 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2000 830 0 1 {name=l223 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2000 800 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=MD1 l=1u w=10u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 800 0 0 {name=l226 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2220 830 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 800 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {MOS decoupling} 2140 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 800 0 0 {name=MD2 l=1u w=10u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 770 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 800 0 0 {name=l230 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2440 830 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 800 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MD3 l=1u w=10u ng=1 m=40 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l234 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1030 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1000 0 0 {name=MD4 l=1u w=10u ng=1 m=40 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 970 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 1000 0 0 {name=l238 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 240 1030 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1000 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 440 1000 0 0 {name=RT1 w=0.5e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 970 0 1 {name=l241 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 440 1030 0 1 {name=l242 sig_type=std_logic lab=TIMER}
C {sg13g2_pr/cap_cmim.sym} 550 1000 0 0 {name=CT1 model=cap_cmim w=31e-6 l=31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 970 0 1 {name=l243 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 550 1030 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {about 20 ns to the inverter threshold} 380 1045 0 0 0.15 0.15 {}
C {ipin.sym} -400 0 0 0 {name=p245 lab=IREF}
C {ipin.sym} -400 40 0 0 {name=p246 lab=PD}
C {opin.sym} -400 80 0 0 {name=p247 lab=VBN}
C {opin.sym} -400 120 0 0 {name=p248 lab=VBNC}
C {opin.sym} -400 160 0 0 {name=p249 lab=VBP}
C {opin.sym} -400 200 0 0 {name=p250 lab=VBPC}
C {iopin.sym} -400 240 0 0 {name=p251 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p252 lab=VSS}
