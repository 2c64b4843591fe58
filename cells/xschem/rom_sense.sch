v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_sense.sch  StrongARM sense amplifier with SR latch} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=DL}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=VREF}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=SE}
C {opin.sym} -200 -240 0 0 {name=p4 lab=Q}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=VSS}
C {sym/rom_nmos.sym} 0 0 0 0 {name=MT w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=SE}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=VSS}
C {sym/rom_nmos.sym} 260 0 0 0 {name=M1 w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l11 lab=DP}
C {lab_pin.sym} 240 0 0 0 {name=l12 lab=DL}
C {lab_pin.sym} 280 30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 280 0 0 1 {name=l14 lab=VSS}
C {sym/rom_nmos.sym} 520 0 0 0 {name=M2 w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l15 lab=DN}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=VREF}
C {lab_pin.sym} 540 30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 540 0 0 1 {name=l18 lab=VSS}
C {sym/rom_nmos.sym} 780 0 0 0 {name=M3 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l19 lab=XA}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=XB}
C {lab_pin.sym} 800 30 0 1 {name=l21 lab=DP}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=VSS}
C {sym/rom_nmos.sym} 1040 0 0 0 {name=M4 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l23 lab=XB}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=XA}
C {lab_pin.sym} 1060 30 0 1 {name=l25 lab=DN}
C {lab_pin.sym} 1060 0 0 1 {name=l26 lab=VSS}
C {sym/rom_pmos.sym} 1300 0 0 0 {name=M5 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l28 lab=XB}
C {lab_pin.sym} 1320 30 0 1 {name=l29 lab=XA}
C {lab_pin.sym} 1320 0 0 1 {name=l30 lab=VDD}
C {sym/rom_pmos.sym} 0 200 0 0 {name=M6 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=XA}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=XB}
C {lab_pin.sym} 20 200 0 1 {name=l34 lab=VDD}
C {sym/rom_pmos.sym} 260 200 0 0 {name=M7 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 240 200 0 0 {name=l36 lab=SE}
C {lab_pin.sym} 280 230 0 1 {name=l37 lab=XA}
C {lab_pin.sym} 280 200 0 1 {name=l38 lab=VDD}
C {sym/rom_pmos.sym} 520 200 0 0 {name=M8 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l40 lab=SE}
C {lab_pin.sym} 540 230 0 1 {name=l41 lab=XB}
C {lab_pin.sym} 540 200 0 1 {name=l42 lab=VDD}
C {sym/rom_pmos.sym} 780 200 0 0 {name=M9 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 760 200 0 0 {name=l44 lab=SE}
C {lab_pin.sym} 800 230 0 1 {name=l45 lab=DP}
C {lab_pin.sym} 800 200 0 1 {name=l46 lab=VDD}
C {sym/rom_pmos.sym} 1040 200 0 0 {name=M10 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=SE}
C {lab_pin.sym} 1060 230 0 1 {name=l49 lab=DN}
C {lab_pin.sym} 1060 200 0 1 {name=l50 lab=VDD}
C {sym/rom_pmos.sym} 1300 200 0 0 {name=M11 w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l52 lab=XA}
C {lab_pin.sym} 1320 230 0 1 {name=l53 lab=QI}
C {lab_pin.sym} 1320 200 0 1 {name=l54 lab=VDD}
C {sym/rom_pmos.sym} 0 400 0 0 {name=M12 w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l56 lab=QB}
C {lab_pin.sym} 20 430 0 1 {name=l57 lab=QI}
C {lab_pin.sym} 20 400 0 1 {name=l58 lab=VDD}
C {sym/rom_nmos.sym} 260 400 0 0 {name=M13 w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l59 lab=QI}
C {lab_pin.sym} 240 400 0 0 {name=l60 lab=XA}
C {lab_pin.sym} 280 430 0 1 {name=l61 lab=N1}
C {lab_pin.sym} 280 400 0 1 {name=l62 lab=VSS}
C {sym/rom_nmos.sym} 520 400 0 0 {name=M14 w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l63 lab=N1}
C {lab_pin.sym} 500 400 0 0 {name=l64 lab=QB}
C {lab_pin.sym} 540 430 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 540 400 0 1 {name=l66 lab=VSS}
C {sym/rom_pmos.sym} 780 400 0 0 {name=M15 w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 760 400 0 0 {name=l68 lab=XB}
C {lab_pin.sym} 800 430 0 1 {name=l69 lab=QB}
C {lab_pin.sym} 800 400 0 1 {name=l70 lab=VDD}
C {sym/rom_pmos.sym} 1040 400 0 0 {name=M16 w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=QI}
C {lab_pin.sym} 1060 430 0 1 {name=l73 lab=QB}
C {lab_pin.sym} 1060 400 0 1 {name=l74 lab=VDD}
C {sym/rom_nmos.sym} 1300 400 0 0 {name=M17 w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l75 lab=QB}
C {lab_pin.sym} 1280 400 0 0 {name=l76 lab=XB}
C {lab_pin.sym} 1320 430 0 1 {name=l77 lab=N2}
C {lab_pin.sym} 1320 400 0 1 {name=l78 lab=VSS}
C {sym/rom_nmos.sym} 0 600 0 0 {name=M18 w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l79 lab=N2}
C {lab_pin.sym} -20 600 0 0 {name=l80 lab=QI}
C {lab_pin.sym} 20 630 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l82 lab=VSS}
C {sym/rom_pmos.sym} 260 600 0 0 {name=M19 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 240 600 0 0 {name=l84 lab=QB}
C {lab_pin.sym} 280 630 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 280 600 0 1 {name=l86 lab=VDD}
C {sym/rom_nmos.sym} 520 600 0 0 {name=M20 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l87 lab=Q}
C {lab_pin.sym} 500 600 0 0 {name=l88 lab=QB}
C {lab_pin.sym} 540 630 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l90 lab=VSS}
