v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_sedrv.sch  Sense-enable gate and driver} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=RDENB}
C {opin.sym} -200 -260 0 0 {name=p3 lab=SE}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=VSS}
C {sym/rom_pmos.sym} 0 0 0 0 {name=M1 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=CLKB}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VDD}
C {sym/rom_nmos.sym} 260 0 0 0 {name=M2 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l10 lab=CLKB}
C {lab_pin.sym} 240 0 0 0 {name=l11 lab=CLK}
C {lab_pin.sym} 280 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l13 lab=VSS}
C {sym/rom_pmos.sym} 520 0 0 0 {name=M3 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l15 lab=RDENB}
C {lab_pin.sym} 540 30 0 1 {name=l16 lab=RDEN}
C {lab_pin.sym} 540 0 0 1 {name=l17 lab=VDD}
C {sym/rom_nmos.sym} 780 0 0 0 {name=M4 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l18 lab=RDEN}
C {lab_pin.sym} 760 0 0 0 {name=l19 lab=RDENB}
C {lab_pin.sym} 800 30 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l21 lab=VSS}
C {sym/rom_pmos.sym} 1040 0 0 0 {name=M5 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l23 lab=CLKB}
C {lab_pin.sym} 1060 30 0 1 {name=l24 lab=SEB}
C {lab_pin.sym} 1060 0 0 1 {name=l25 lab=VDD}
C {sym/rom_pmos.sym} 1300 0 0 0 {name=M6 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l27 lab=RDEN}
C {lab_pin.sym} 1320 30 0 1 {name=l28 lab=SEB}
C {lab_pin.sym} 1320 0 0 1 {name=l29 lab=VDD}
C {sym/rom_nmos.sym} 0 200 0 0 {name=M7 w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l30 lab=SEB}
C {lab_pin.sym} -20 200 0 0 {name=l31 lab=CLKB}
C {lab_pin.sym} 20 230 0 1 {name=l32 lab=N1}
C {lab_pin.sym} 20 200 0 1 {name=l33 lab=VSS}
C {sym/rom_nmos.sym} 260 200 0 0 {name=M8 w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l34 lab=N1}
C {lab_pin.sym} 240 200 0 0 {name=l35 lab=RDEN}
C {lab_pin.sym} 280 230 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l37 lab=VSS}
C {sym/rom_pmos.sym} 520 200 0 0 {name=M9 w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l39 lab=SEB}
C {lab_pin.sym} 540 230 0 1 {name=l40 lab=SE}
C {lab_pin.sym} 540 200 0 1 {name=l41 lab=VDD}
C {sym/rom_nmos.sym} 780 200 0 0 {name=M10 w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l42 lab=SE}
C {lab_pin.sym} 760 200 0 0 {name=l43 lab=SEB}
C {lab_pin.sym} 800 230 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 800 200 0 1 {name=l45 lab=VSS}
