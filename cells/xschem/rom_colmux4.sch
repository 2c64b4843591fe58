v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_colmux4.sch  Four-to-one transmission-gate column mux} 0 -300 0 0 0.4 0.4 {}
T {MN 0.6 um passes the 0-cell level, MP 0.8 um the 1-cell level} 0 -260 0 0 0.2 0.2 {}
T {At ss -40 C the gate is weak between 0.4 and 0.66 V, so the PMOS is} 0 -240 0 0 0.2 0.2 {}
T {sized by its resistance at the VREF trip level (about 0.75 VDD)} 0 -220 0 0 0.2 0.2 {}
T {MPRE precharges DL with the bit lines, CDL: 40 um of DL wire to the SA} 0 -200 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=BL0}
C {iopin.sym} -200 20 0 0 {name=p2 lab=BL1}
C {iopin.sym} -200 40 0 0 {name=p3 lab=BL2}
C {iopin.sym} -200 60 0 0 {name=p4 lab=BL3}
C {ipin.sym} -200 80 0 0 {name=p5 lab=Y0}
C {ipin.sym} -200 100 0 0 {name=p6 lab=Y1}
C {ipin.sym} -200 120 0 0 {name=p7 lab=Y2}
C {ipin.sym} -200 140 0 0 {name=p8 lab=Y3}
C {ipin.sym} -200 160 0 0 {name=p9 lab=YB0}
C {ipin.sym} -200 180 0 0 {name=p10 lab=YB1}
C {ipin.sym} -200 200 0 0 {name=p11 lab=YB2}
C {ipin.sym} -200 220 0 0 {name=p12 lab=YB3}
C {ipin.sym} -200 240 0 0 {name=p13 lab=PRE_B}
C {iopin.sym} -200 260 0 0 {name=p14 lab=DL}
C {iopin.sym} -200 280 0 0 {name=p15 lab=VDD}
C {iopin.sym} -200 300 0 0 {name=p16 lab=VSS}
C {sym/rom_nmos.sym} 200 100 0 0 {name=MN0 w=0.6u l=0.13u ng=1 ad=0.1p as=0.2p pd=0.94u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l100 lab=BL0}
C {lab_pin.sym} 180 100 0 0 {name=l101 lab=Y0}
C {lab_pin.sym} 220 130 0 1 {name=l102 lab=DL}
C {lab_pin.sym} 220 100 0 1 {name=l103 lab=VSS}
C {sym/rom_pmos.sym} 360 100 0 0 {name=MP0 w=0.8u l=0.13u ng=1 ad=0.14p as=0.27p pd=1.14u ps=2.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l104 lab=BL0}
C {lab_pin.sym} 340 100 0 0 {name=l105 lab=YB0}
C {lab_pin.sym} 380 130 0 1 {name=l106 lab=DL}
C {lab_pin.sym} 380 100 0 1 {name=l107 lab=VDD}
C {sym/rom_nmos.sym} 520 100 0 0 {name=MN1 w=0.6u l=0.13u ng=1 ad=0.1p as=0.2p pd=0.94u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l108 lab=BL1}
C {lab_pin.sym} 500 100 0 0 {name=l109 lab=Y1}
C {lab_pin.sym} 540 130 0 1 {name=l110 lab=DL}
C {lab_pin.sym} 540 100 0 1 {name=l111 lab=VSS}
C {sym/rom_pmos.sym} 680 100 0 0 {name=MP1 w=0.8u l=0.13u ng=1 ad=0.14p as=0.27p pd=1.14u ps=2.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l112 lab=BL1}
C {lab_pin.sym} 660 100 0 0 {name=l113 lab=YB1}
C {lab_pin.sym} 700 130 0 1 {name=l114 lab=DL}
C {lab_pin.sym} 700 100 0 1 {name=l115 lab=VDD}
C {sym/rom_nmos.sym} 840 100 0 0 {name=MN2 w=0.6u l=0.13u ng=1 ad=0.1p as=0.2p pd=0.94u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l116 lab=BL2}
C {lab_pin.sym} 820 100 0 0 {name=l117 lab=Y2}
C {lab_pin.sym} 860 130 0 1 {name=l118 lab=DL}
C {lab_pin.sym} 860 100 0 1 {name=l119 lab=VSS}
C {sym/rom_pmos.sym} 1000 100 0 0 {name=MP2 w=0.8u l=0.13u ng=1 ad=0.14p as=0.27p pd=1.14u ps=2.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l120 lab=BL2}
C {lab_pin.sym} 980 100 0 0 {name=l121 lab=YB2}
C {lab_pin.sym} 1020 130 0 1 {name=l122 lab=DL}
C {lab_pin.sym} 1020 100 0 1 {name=l123 lab=VDD}
C {sym/rom_nmos.sym} 200 260 0 0 {name=MN3 w=0.6u l=0.13u ng=1 ad=0.1p as=0.2p pd=0.94u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l124 lab=BL3}
C {lab_pin.sym} 180 260 0 0 {name=l125 lab=Y3}
C {lab_pin.sym} 220 290 0 1 {name=l126 lab=DL}
C {lab_pin.sym} 220 260 0 1 {name=l127 lab=VSS}
C {sym/rom_pmos.sym} 360 260 0 0 {name=MP3 w=0.8u l=0.13u ng=1 ad=0.14p as=0.27p pd=1.14u ps=2.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l128 lab=BL3}
C {lab_pin.sym} 340 260 0 0 {name=l129 lab=YB3}
C {lab_pin.sym} 380 290 0 1 {name=l130 lab=DL}
C {lab_pin.sym} 380 260 0 1 {name=l131 lab=VDD}
C {sym/rom_pmos.sym} 520 260 0 0 {name=MPRE w=1u l=0.13u ng=1 ad=0.17p as=0.34p pd=1.34u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 500 260 0 0 {name=l133 lab=PRE_B}
C {lab_pin.sym} 540 290 0 1 {name=l134 lab=DL}
C {lab_pin.sym} 540 260 0 1 {name=l135 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 680 260 0 0 {name=CDL model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 680 230 0 0 {name=l136 lab=DL}
C {lab_pin.sym} 680 290 0 0 {name=l137 lab=VSS}
