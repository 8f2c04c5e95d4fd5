v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2 l=0.13u w=700u ng=140 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=PS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M1 l=0.13u w=130u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l5 sig_type=std_logic lab=PS}
C {lab_pin.sym} -20 -180 0 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=PC}
C {lab_pin.sym} 20 -180 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M3 l=0.13u w=120u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l9 sig_type=std_logic lab=PC}
C {lab_pin.sym} -20 -60 0 0 {name=l10 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=LINE}
C {lab_pin.sym} 20 -60 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M4 l=0.13u w=56u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=LINE}
C {lab_pin.sym} -20 60 0 0 {name=l14 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 90 0 1 {name=l15 sig_type=std_logic lab=NC}
C {lab_pin.sym} 20 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M6 l=0.13u w=56u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l17 sig_type=std_logic lab=NC}
C {lab_pin.sym} -20 180 0 0 {name=l18 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 210 0 1 {name=l19 sig_type=std_logic lab=NS}
C {lab_pin.sym} 20 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=150u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=NS}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {wide for the single-tap peak at slow_hot, where it runs with about 45 mV across it; its gate load is most of the VBP decoupling} 160 -320 0 0 0.2 0.2 {}
T {switch below the source, so the wide source never swings its own gate, 106 mV at 4 mA (slow_hot), about 200 fF on PG} 160 -200 0 0 0.2 0.2 {}
T {0.29 V across it at slow_hot, width set by the 170 fF tap budget} 160 -80 0 0 0.2 0.2 {}
T {0.29 V across it at slow_hot, width set by the 170 fF tap budget} 160 40 0 0 0.2 0.2 {}
T {switch above the source, 85 mV at 4 mA (slow_hot), under 100 fF on NG} 160 160 0 0 0.2 0.2 {}
T {4 mA with 65 mV across it at slow_hot} 160 280 0 0 0.2 0.2 {}
C {ipin.sym} -420 -300 0 0 {name=p25 lab=PG}
C {ipin.sym} -420 -260 0 0 {name=p26 lab=NG}
C {ipin.sym} -420 -220 0 0 {name=p27 lab=VBP}
C {ipin.sym} -420 -180 0 0 {name=p28 lab=VBPC}
C {ipin.sym} -420 -140 0 0 {name=p29 lab=VBN}
C {ipin.sym} -420 -100 0 0 {name=p30 lab=VBNC}
C {iopin.sym} -420 -60 0 0 {name=p31 lab=LINE}
C {iopin.sym} -420 -20 0 0 {name=p32 lab=VDD}
C {iopin.sym} -420 20 0 0 {name=p33 lab=VSS}
