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
T {Kickback: M1 takes its channel charge from DL when the tail falls. MD1 holds the same} 200 -360 0 0 0.2 0.2 {}
T {kind of charge while SED is low and returns it as SED rises. SED is SE delayed by two} 200 -340 0 0 0.2 0.2 {}
T {skewed inverters. At ss it still lags the tail fall by about 50 ps, so part of the dip remains.} 200 -320 0 0 0.2 0.2 {}
T {Output: Q and QB are driven only while SE is high, and the keeper holds them until the} 200 -300 0 0 0.2 0.2 {}
T {next decision. No node is defined at power-up. The first decision sets the latch.} 200 -280 0 0 0.2 0.2 {}
C {sym/rom_nmos.sym} 0 0 0 0 {name=MT w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tail, 3 um: narrower cuts the kick but slows code 0 0-reads} -40 50 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 360 0 0 0 {name=M1 w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=DP}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=DL}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {input, 0.8 um2 for 6 mV offset sigma} 320 50 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 720 0 0 0 {name=M2 w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=DN}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {input, matches M1} 680 50 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 1080 0 0 0 {name=MD1 w=2.5u l=0.4u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=SED}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=DL}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=SED}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {dummy, returns the charge M1 draws from DL} 1040 50 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 0 260 0 0 {name=MD2 w=2.5u l=0.4u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=SED}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=SED}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {dummy, same on VREF for symmetry} -40 310 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 360 260 0 0 {name=M3 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=XA}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=XB}
C {lab_pin.sym} 380 290 0 1 {name=l23 lab=DP}
C {lab_pin.sym} 380 260 0 1 {name=l24 lab=VSS}
T {latch} 320 310 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 720 260 0 0 {name=M4 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l25 lab=XB}
C {lab_pin.sym} 700 260 0 0 {name=l26 lab=XA}
C {lab_pin.sym} 740 290 0 1 {name=l27 lab=DN}
C {lab_pin.sym} 740 260 0 1 {name=l28 lab=VSS}
T {latch} 680 310 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 1080 260 0 0 {name=M5 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1060 260 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 1100 290 0 1 {name=l31 lab=XA}
C {lab_pin.sym} 1100 260 0 1 {name=l32 lab=VDD}
T {latch} 1040 310 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 0 520 0 0 {name=M6 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=XA}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=XB}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VDD}
T {latch} -40 570 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 360 520 0 0 {name=M7 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 340 520 0 0 {name=l38 lab=SE}
C {lab_pin.sym} 380 550 0 1 {name=l39 lab=XA}
C {lab_pin.sym} 380 520 0 1 {name=l40 lab=VDD}
T {reset} 320 570 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 720 520 0 0 {name=M8 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 700 520 0 0 {name=l42 lab=SE}
C {lab_pin.sym} 740 550 0 1 {name=l43 lab=XB}
C {lab_pin.sym} 740 520 0 1 {name=l44 lab=VDD}
T {reset} 680 570 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 1080 520 0 0 {name=M9 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1060 520 0 0 {name=l46 lab=SE}
C {lab_pin.sym} 1100 550 0 1 {name=l47 lab=DP}
C {lab_pin.sym} 1100 520 0 1 {name=l48 lab=VDD}
T {reset} 1040 570 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 0 780 0 0 {name=M10 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=SE}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=DN}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VDD}
T {reset} -40 830 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 360 780 0 0 {name=MS1 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 340 780 0 0 {name=l54 lab=SE}
C {lab_pin.sym} 380 810 0 1 {name=l55 lab=SEN}
C {lab_pin.sym} 380 780 0 1 {name=l56 lab=VDD}
T {skewed low, so SEN falls as the tail does} 320 830 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 720 780 0 0 {name=MS2 w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l57 lab=SEN}
C {lab_pin.sym} 700 780 0 0 {name=l58 lab=SE}
C {lab_pin.sym} 740 810 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 740 780 0 1 {name=l60 lab=VSS}
C {sym/rom_pmos.sym} 1080 780 0 0 {name=MS3 w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 750 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1060 780 0 0 {name=l62 lab=SEN}
C {lab_pin.sym} 1100 810 0 1 {name=l63 lab=SED}
C {lab_pin.sym} 1100 780 0 1 {name=l64 lab=VDD}
T {skewed high, drives both dummies} 1040 830 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 0 1040 0 0 {name=MS4 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=SED}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=SEN}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=VSS}
C {sym/rom_pmos.sym} 360 1040 0 0 {name=M11 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1010 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 340 1040 0 0 {name=l70 lab=XA}
C {lab_pin.sym} 380 1070 0 1 {name=l71 lab=XAN}
C {lab_pin.sym} 380 1040 0 1 {name=l72 lab=VDD}
T {X inverters, equal load on XA and XB} 320 1090 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 720 1040 0 0 {name=M12 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l73 lab=XAN}
C {lab_pin.sym} 700 1040 0 0 {name=l74 lab=XA}
C {lab_pin.sym} 740 1070 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 740 1040 0 1 {name=l76 lab=VSS}
C {sym/rom_pmos.sym} 1080 1040 0 0 {name=M13 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1060 1040 0 0 {name=l78 lab=XB}
C {lab_pin.sym} 1100 1070 0 1 {name=l79 lab=XBN}
C {lab_pin.sym} 1100 1040 0 1 {name=l80 lab=VDD}
C {sym/rom_nmos.sym} 0 1300 0 0 {name=M14 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=XBN}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=XB}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=VSS}
C {sym/rom_pmos.sym} 360 1300 0 0 {name=M15 w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1270 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 340 1300 0 0 {name=l86 lab=XA}
C {lab_pin.sym} 380 1330 0 1 {name=l87 lab=Q}
C {lab_pin.sym} 380 1300 0 1 {name=l88 lab=VDD}
T {Q driver, one stage from XA into 20 fF} 320 1350 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 720 1300 0 0 {name=M16 w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l89 lab=Q}
C {lab_pin.sym} 700 1300 0 0 {name=l90 lab=XBN}
C {lab_pin.sym} 740 1330 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 740 1300 0 1 {name=l92 lab=VSS}
T {Q driver} 680 1350 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 1080 1300 0 0 {name=M17 w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1060 1300 0 0 {name=l94 lab=XB}
C {lab_pin.sym} 1100 1330 0 1 {name=l95 lab=QB}
C {lab_pin.sym} 1100 1300 0 1 {name=l96 lab=VDD}
T {QB driver, mirrors Q for balance} 1040 1350 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 0 1560 0 0 {name=M18 w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=QB}
C {lab_pin.sym} -20 1560 0 0 {name=l98 lab=XAN}
C {lab_pin.sym} 20 1590 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l100 lab=VSS}
T {QB driver} -40 1610 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 360 1560 0 0 {name=M19 w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1530 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 340 1560 0 0 {name=l102 lab=QB}
C {lab_pin.sym} 380 1590 0 1 {name=l103 lab=Q}
C {lab_pin.sym} 380 1560 0 1 {name=l104 lab=VDD}
T {keeper, weak so the drivers win} 320 1610 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 720 1560 0 0 {name=M20 w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 1 {name=l105 lab=Q}
C {lab_pin.sym} 700 1560 0 0 {name=l106 lab=QB}
C {lab_pin.sym} 740 1590 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 740 1560 0 1 {name=l108 lab=VSS}
C {sym/rom_pmos.sym} 1080 1560 0 0 {name=M21 w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1530 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1060 1560 0 0 {name=l110 lab=Q}
C {lab_pin.sym} 1100 1590 0 1 {name=l111 lab=QB}
C {lab_pin.sym} 1100 1560 0 1 {name=l112 lab=VDD}
C {sym/rom_nmos.sym} 0 1820 0 0 {name=M22 w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l113 lab=QB}
C {lab_pin.sym} -20 1820 0 0 {name=l114 lab=Q}
C {lab_pin.sym} 20 1850 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 1820 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 2080 0 0 {name=CHOLD model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {DL hold, 30 fF MIM: halves the dip that the input pair's channel charge puts on DL} 320 2130 0 0 0.15 0.15 {}
C {lab_pin.sym} 360 2050 0 1 {name=l117 lab=DL}
C {lab_pin.sym} 360 2110 0 1 {name=l118 lab=VSS}
