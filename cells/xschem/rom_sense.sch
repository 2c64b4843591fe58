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
T {Kickback: M1 takes its channel charge from DL when the tail falls. MD1 holds the same} 200 -400 0 0 0.2 0.2 {}
T {kind of charge while SED is low and returns it as SED rises. SED is SE delayed by two} 200 -380 0 0 0.2 0.2 {}
T {skewed inverters. At ss it still lags the tail fall by about 50 ps, so part of the dip remains.} 200 -360 0 0 0.2 0.2 {}
T {Output: Q and QB are driven only while SE is high, and the keeper holds them until the} 200 -340 0 0 0.2 0.2 {}
T {next decision. No node is defined at power-up. The first decision sets the latch.} 200 -320 0 0 0.2 0.2 {}
T {Offset: at 1/0.13 the latch NMOS M3/M4 set the trip spread (17.4 mV sigma at tt, 40 seeds, sense_offset).} 200 -300 0 0 0.2 0.2 {}
T {Speed: the code 0 0-read at ss -40 C is the slowest read; the input pair and tail set it (design notes).} 200 -280 0 0 0.2 0.2 {}
T {Fingers and dummies follow layout/sense.py; ad/as/pd/ps approximate its diffusion rows.} 200 -260 0 0 0.2 0.2 {}
T {tail, 4.2 um as three 1.4/0.13 fingers: the code 0 0-read at ss -40 C needs the current} -40 50 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 0 0 0 0 {name=MTa w=1.4u l=0.13u ng=1 ad=0.364p as=0.364p pd=1.92u ps=1.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sym/rom_nmos.sym} 360 0 0 0 {name=MTb w=1.4u l=0.13u ng=1 ad=0.364p as=0.364p pd=1.92u ps=1.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=SE}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
C {sym/rom_nmos.sym} 720 0 0 0 {name=MTc w=1.4u l=0.13u ng=1 ad=0.364p as=0.364p pd=1.92u ps=1.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=SE}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {input M1, 4/0.3 as eight 0.5 fingers, AABBBBAAAABBBBAA with M2: at 2/0.4 a code 0 0-read (VREF 0.675 V, ss -40 C) decided 150 ps late; 0.25 long is slower (reverse short channel)} -40 310 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 0 260 0 0 {name=M1a w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=DP}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=DL}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=VSS}
C {sym/rom_nmos.sym} 360 260 0 0 {name=M1b w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l17 lab=DP}
C {lab_pin.sym} 340 260 0 0 {name=l18 lab=DL}
C {lab_pin.sym} 380 290 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 380 260 0 1 {name=l20 lab=VSS}
C {sym/rom_nmos.sym} 720 260 0 0 {name=M1c w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l21 lab=DP}
C {lab_pin.sym} 700 260 0 0 {name=l22 lab=DL}
C {lab_pin.sym} 740 290 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 740 260 0 1 {name=l24 lab=VSS}
C {sym/rom_nmos.sym} 1080 260 0 0 {name=M1d w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l25 lab=DP}
C {lab_pin.sym} 1060 260 0 0 {name=l26 lab=DL}
C {lab_pin.sym} 1100 290 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 1100 260 0 1 {name=l28 lab=VSS}
C {sym/rom_nmos.sym} 1440 260 0 0 {name=M1e w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=lm1e_25 lab=DP}
C {lab_pin.sym} 1420 260 0 0 {name=lm1e_26 lab=DL}
C {lab_pin.sym} 1460 290 0 1 {name=lm1e_27 lab=TAIL}
C {lab_pin.sym} 1460 260 0 1 {name=lm1e_28 lab=VSS}
C {sym/rom_nmos.sym} 1800 260 0 0 {name=M1f w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=lm1f_25 lab=DP}
C {lab_pin.sym} 1780 260 0 0 {name=lm1f_26 lab=DL}
C {lab_pin.sym} 1820 290 0 1 {name=lm1f_27 lab=TAIL}
C {lab_pin.sym} 1820 260 0 1 {name=lm1f_28 lab=VSS}
C {sym/rom_nmos.sym} 2160 260 0 0 {name=M1g w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 230 0 1 {name=lm1g_25 lab=DP}
C {lab_pin.sym} 2140 260 0 0 {name=lm1g_26 lab=DL}
C {lab_pin.sym} 2180 290 0 1 {name=lm1g_27 lab=TAIL}
C {lab_pin.sym} 2180 260 0 1 {name=lm1g_28 lab=VSS}
C {sym/rom_nmos.sym} 2520 260 0 0 {name=M1h w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 1 {name=lm1h_25 lab=DP}
C {lab_pin.sym} 2500 260 0 0 {name=lm1h_26 lab=DL}
C {lab_pin.sym} 2540 290 0 1 {name=lm1h_27 lab=TAIL}
C {lab_pin.sym} 2540 260 0 1 {name=lm1h_28 lab=VSS}
T {input M2, matches M1} -40 570 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 0 520 0 0 {name=M2a w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l29 lab=DN}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=VREF}
C {lab_pin.sym} 20 550 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 20 520 0 1 {name=l32 lab=VSS}
C {sym/rom_nmos.sym} 360 520 0 0 {name=M2b w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l33 lab=DN}
C {lab_pin.sym} 340 520 0 0 {name=l34 lab=VREF}
C {lab_pin.sym} 380 550 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 380 520 0 1 {name=l36 lab=VSS}
C {sym/rom_nmos.sym} 720 520 0 0 {name=M2c w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l37 lab=DN}
C {lab_pin.sym} 700 520 0 0 {name=l38 lab=VREF}
C {lab_pin.sym} 740 550 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 740 520 0 1 {name=l40 lab=VSS}
C {sym/rom_nmos.sym} 1080 520 0 0 {name=M2d w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l41 lab=DN}
C {lab_pin.sym} 1060 520 0 0 {name=l42 lab=VREF}
C {lab_pin.sym} 1100 550 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 1100 520 0 1 {name=l44 lab=VSS}
C {sym/rom_nmos.sym} 1440 520 0 0 {name=M2e w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=lm2e_41 lab=DN}
C {lab_pin.sym} 1420 520 0 0 {name=lm2e_42 lab=VREF}
C {lab_pin.sym} 1460 550 0 1 {name=lm2e_43 lab=TAIL}
C {lab_pin.sym} 1460 520 0 1 {name=lm2e_44 lab=VSS}
C {sym/rom_nmos.sym} 1800 520 0 0 {name=M2f w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=lm2f_41 lab=DN}
C {lab_pin.sym} 1780 520 0 0 {name=lm2f_42 lab=VREF}
C {lab_pin.sym} 1820 550 0 1 {name=lm2f_43 lab=TAIL}
C {lab_pin.sym} 1820 520 0 1 {name=lm2f_44 lab=VSS}
C {sym/rom_nmos.sym} 2160 520 0 0 {name=M2g w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 490 0 1 {name=lm2g_41 lab=DN}
C {lab_pin.sym} 2140 520 0 0 {name=lm2g_42 lab=VREF}
C {lab_pin.sym} 2180 550 0 1 {name=lm2g_43 lab=TAIL}
C {lab_pin.sym} 2180 520 0 1 {name=lm2g_44 lab=VSS}
C {sym/rom_nmos.sym} 2520 520 0 0 {name=M2h w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 490 0 1 {name=lm2h_41 lab=DN}
C {lab_pin.sym} 2500 520 0 0 {name=lm2h_42 lab=VREF}
C {lab_pin.sym} 2540 550 0 1 {name=lm2h_43 lab=TAIL}
C {lab_pin.sym} 2540 520 0 1 {name=lm2h_44 lab=VSS}
T {end dummies of the input pair, all terminals on TAIL (LVS drops them)} -40 830 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 0 780 0 0 {name=MXT1 w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} -20 780 0 0 {name=l46 lab=TAIL}
C {lab_pin.sym} 20 810 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 20 780 0 1 {name=l48 lab=VSS}
C {sym/rom_nmos.sym} 360 780 0 0 {name=MXT2 w=0.5u l=0.3u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 340 780 0 0 {name=l50 lab=TAIL}
C {lab_pin.sym} 380 810 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 380 780 0 1 {name=l52 lab=VSS}
T {MD1 returns the charge M1 draws from DL; four fingers, CCDDDDCC with MD2; 2.2 puts the trip 0 to 10 mV above VREF at code 0 (sense bench, ss); at code 7 the decision beats SED} -40 1090 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 0 1040 0 0 {name=MD1a w=0.55u l=0.4u ng=1 ad=0.143p as=0.143p pd=1.07u ps=1.07u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l53 lab=SED}
C {lab_pin.sym} -20 1040 0 0 {name=l54 lab=DL}
C {lab_pin.sym} 20 1070 0 1 {name=l55 lab=SED}
C {lab_pin.sym} 20 1040 0 1 {name=l56 lab=VSS}
C {sym/rom_nmos.sym} 360 1040 0 0 {name=MD1b w=0.55u l=0.4u ng=1 ad=0.143p as=0.143p pd=1.07u ps=1.07u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1010 0 1 {name=l57 lab=SED}
C {lab_pin.sym} 340 1040 0 0 {name=l58 lab=DL}
C {lab_pin.sym} 380 1070 0 1 {name=l59 lab=SED}
C {lab_pin.sym} 380 1040 0 1 {name=l60 lab=VSS}
C {sym/rom_nmos.sym} 720 1040 0 0 {name=MD1c w=0.55u l=0.4u ng=1 ad=0.143p as=0.143p pd=1.07u ps=1.07u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=lmd1c_57 lab=SED}
C {lab_pin.sym} 700 1040 0 0 {name=lmd1c_58 lab=DL}
C {lab_pin.sym} 740 1070 0 1 {name=lmd1c_59 lab=SED}
C {lab_pin.sym} 740 1040 0 1 {name=lmd1c_60 lab=VSS}
C {sym/rom_nmos.sym} 1080 1040 0 0 {name=MD1d w=0.55u l=0.4u ng=1 ad=0.143p as=0.143p pd=1.07u ps=1.07u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=lmd1d_57 lab=SED}
C {lab_pin.sym} 1060 1040 0 0 {name=lmd1d_58 lab=DL}
C {lab_pin.sym} 1100 1070 0 1 {name=lmd1d_59 lab=SED}
C {lab_pin.sym} 1100 1040 0 1 {name=lmd1d_60 lab=VSS}
T {MD2, same on VREF} -40 1350 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 0 1300 0 0 {name=MD2a w=0.55u l=0.4u ng=1 ad=0.143p as=0.143p pd=1.07u ps=1.07u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l61 lab=SED}
C {lab_pin.sym} -20 1300 0 0 {name=l62 lab=VREF}
C {lab_pin.sym} 20 1330 0 1 {name=l63 lab=SED}
C {lab_pin.sym} 20 1300 0 1 {name=l64 lab=VSS}
C {sym/rom_nmos.sym} 360 1300 0 0 {name=MD2b w=0.55u l=0.4u ng=1 ad=0.143p as=0.143p pd=1.07u ps=1.07u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1270 0 1 {name=l65 lab=SED}
C {lab_pin.sym} 340 1300 0 0 {name=l66 lab=VREF}
C {lab_pin.sym} 380 1330 0 1 {name=l67 lab=SED}
C {lab_pin.sym} 380 1300 0 1 {name=l68 lab=VSS}
C {sym/rom_nmos.sym} 720 1300 0 0 {name=MD2c w=0.55u l=0.4u ng=1 ad=0.143p as=0.143p pd=1.07u ps=1.07u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=lmd2c_65 lab=SED}
C {lab_pin.sym} 700 1300 0 0 {name=lmd2c_66 lab=VREF}
C {lab_pin.sym} 740 1330 0 1 {name=lmd2c_67 lab=SED}
C {lab_pin.sym} 740 1300 0 1 {name=lmd2c_68 lab=VSS}
C {sym/rom_nmos.sym} 1080 1300 0 0 {name=MD2d w=0.55u l=0.4u ng=1 ad=0.143p as=0.143p pd=1.07u ps=1.07u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 1 {name=lmd2d_65 lab=SED}
C {lab_pin.sym} 1060 1300 0 0 {name=lmd2d_66 lab=VREF}
C {lab_pin.sym} 1100 1330 0 1 {name=lmd2d_67 lab=SED}
C {lab_pin.sym} 1100 1300 0 1 {name=lmd2d_68 lab=VSS}
T {end dummies of MD1/MD2, all terminals on SED} -40 1610 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 0 1560 0 0 {name=MXS1 w=0.55u l=0.4u ng=1 ad=0.143p as=0.143p pd=1.07u ps=1.07u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l69 lab=SED}
C {lab_pin.sym} -20 1560 0 0 {name=l70 lab=SED}
C {lab_pin.sym} 20 1590 0 1 {name=l71 lab=SED}
C {lab_pin.sym} 20 1560 0 1 {name=l72 lab=VSS}
C {sym/rom_nmos.sym} 360 1560 0 0 {name=MXS2 w=0.55u l=0.4u ng=1 ad=0.143p as=0.143p pd=1.07u ps=1.07u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1530 0 1 {name=l73 lab=SED}
C {lab_pin.sym} 340 1560 0 0 {name=l74 lab=SED}
C {lab_pin.sym} 380 1590 0 1 {name=l75 lab=SED}
C {lab_pin.sym} 380 1560 0 1 {name=l76 lab=VSS}
T {latch N, 2/0.2 as four 0.5 fingers: at 1/0.13 its mismatch alone gave 18.9 mV sigma; 3/0.3 loaded XA/XB too much for code 0} -40 1870 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 0 1820 0 0 {name=M3a w=0.5u l=0.2u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l77 lab=XA}
C {lab_pin.sym} -20 1820 0 0 {name=l78 lab=XB}
C {lab_pin.sym} 20 1850 0 1 {name=l79 lab=DP}
C {lab_pin.sym} 20 1820 0 1 {name=l80 lab=VSS}
C {sym/rom_nmos.sym} 360 1820 0 0 {name=M3b w=0.5u l=0.2u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1790 0 1 {name=l81 lab=XA}
C {lab_pin.sym} 340 1820 0 0 {name=l82 lab=XB}
C {lab_pin.sym} 380 1850 0 1 {name=l83 lab=DP}
C {lab_pin.sym} 380 1820 0 1 {name=l84 lab=VSS}
C {sym/rom_nmos.sym} 720 1820 0 0 {name=M3c w=0.5u l=0.2u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1790 0 1 {name=l85 lab=XA}
C {lab_pin.sym} 700 1820 0 0 {name=l86 lab=XB}
C {lab_pin.sym} 740 1850 0 1 {name=l87 lab=DP}
C {lab_pin.sym} 740 1820 0 1 {name=l88 lab=VSS}
C {sym/rom_nmos.sym} 1080 1820 0 0 {name=M3d w=0.5u l=0.2u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 1 {name=l89 lab=XA}
C {lab_pin.sym} 1060 1820 0 0 {name=l90 lab=XB}
C {lab_pin.sym} 1100 1850 0 1 {name=l91 lab=DP}
C {lab_pin.sym} 1100 1820 0 1 {name=l92 lab=VSS}
T {latch N, matches M3} -40 2130 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 0 2080 0 0 {name=M4a w=0.5u l=0.2u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l93 lab=XB}
C {lab_pin.sym} -20 2080 0 0 {name=l94 lab=XA}
C {lab_pin.sym} 20 2110 0 1 {name=l95 lab=DN}
C {lab_pin.sym} 20 2080 0 1 {name=l96 lab=VSS}
C {sym/rom_nmos.sym} 360 2080 0 0 {name=M4b w=0.5u l=0.2u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2050 0 1 {name=l97 lab=XB}
C {lab_pin.sym} 340 2080 0 0 {name=l98 lab=XA}
C {lab_pin.sym} 380 2110 0 1 {name=l99 lab=DN}
C {lab_pin.sym} 380 2080 0 1 {name=l100 lab=VSS}
C {sym/rom_nmos.sym} 720 2080 0 0 {name=M4c w=0.5u l=0.2u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2050 0 1 {name=l101 lab=XB}
C {lab_pin.sym} 700 2080 0 0 {name=l102 lab=XA}
C {lab_pin.sym} 740 2110 0 1 {name=l103 lab=DN}
C {lab_pin.sym} 740 2080 0 1 {name=l104 lab=VSS}
C {sym/rom_nmos.sym} 1080 2080 0 0 {name=M4d w=0.5u l=0.2u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2050 0 1 {name=l105 lab=XB}
C {lab_pin.sym} 1060 2080 0 0 {name=l106 lab=XA}
C {lab_pin.sym} 1100 2110 0 1 {name=l107 lab=DN}
C {lab_pin.sym} 1100 2080 0 1 {name=l108 lab=VSS}
T {latch P, 1/0.13: 2.7 mV sigma; 0.26 long adds 5 mV of hysteresis} -40 2390 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 0 2340 0 0 {name=M5 w=1u l=0.13u ng=1 ad=0.26p as=0.26p pd=1.52u ps=1.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} -20 2340 0 0 {name=l110 lab=XB}
C {lab_pin.sym} 20 2370 0 1 {name=l111 lab=XA}
C {lab_pin.sym} 20 2340 0 1 {name=l112 lab=VDD}
C {sym/rom_pmos.sym} 360 2340 0 0 {name=M6 w=1u l=0.13u ng=1 ad=0.26p as=0.26p pd=1.52u ps=1.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2310 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 340 2340 0 0 {name=l114 lab=XA}
C {lab_pin.sym} 380 2370 0 1 {name=l115 lab=XB}
C {lab_pin.sym} 380 2340 0 1 {name=l116 lab=VDD}
T {reset} -40 2650 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 0 2600 0 0 {name=M7 w=0.5u l=0.13u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=l118 lab=SE}
C {lab_pin.sym} 20 2630 0 1 {name=l119 lab=XA}
C {lab_pin.sym} 20 2600 0 1 {name=l120 lab=VDD}
C {sym/rom_pmos.sym} 360 2600 0 0 {name=M8 w=0.5u l=0.13u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2570 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 340 2600 0 0 {name=l122 lab=SE}
C {lab_pin.sym} 380 2630 0 1 {name=l123 lab=XB}
C {lab_pin.sym} 380 2600 0 1 {name=l124 lab=VDD}
C {sym/rom_pmos.sym} 720 2600 0 0 {name=M9 w=0.5u l=0.13u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2570 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 700 2600 0 0 {name=l126 lab=SE}
C {lab_pin.sym} 740 2630 0 1 {name=l127 lab=DP}
C {lab_pin.sym} 740 2600 0 1 {name=l128 lab=VDD}
C {sym/rom_pmos.sym} 1080 2600 0 0 {name=M10 w=0.5u l=0.13u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2570 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1060 2600 0 0 {name=l130 lab=SE}
C {lab_pin.sym} 1100 2630 0 1 {name=l131 lab=DN}
C {lab_pin.sym} 1100 2600 0 1 {name=l132 lab=VDD}
T {SED: skewed low, so SEN falls as the tail does} -40 2910 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 0 2860 0 0 {name=MS1 w=0.5u l=0.13u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} -20 2860 0 0 {name=l134 lab=SE}
C {lab_pin.sym} 20 2890 0 1 {name=l135 lab=SEN}
C {lab_pin.sym} 20 2860 0 1 {name=l136 lab=VDD}
C {sym/rom_nmos.sym} 360 2860 0 0 {name=MS2a w=1u l=0.13u ng=1 ad=0.26p as=0.26p pd=1.52u ps=1.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2830 0 1 {name=l137 lab=SEN}
C {lab_pin.sym} 340 2860 0 0 {name=l138 lab=SE}
C {lab_pin.sym} 380 2890 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 380 2860 0 1 {name=l140 lab=VSS}
C {sym/rom_nmos.sym} 720 2860 0 0 {name=MS2b w=1u l=0.13u ng=1 ad=0.26p as=0.26p pd=1.52u ps=1.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2830 0 1 {name=l141 lab=SEN}
C {lab_pin.sym} 700 2860 0 0 {name=l142 lab=SE}
C {lab_pin.sym} 740 2890 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 740 2860 0 1 {name=l144 lab=VSS}
C {sym/rom_nmos.sym} 1080 2860 0 0 {name=MS2c w=1u l=0.13u ng=1 ad=0.26p as=0.26p pd=1.52u ps=1.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2830 0 1 {name=l145 lab=SEN}
C {lab_pin.sym} 1060 2860 0 0 {name=l146 lab=SE}
C {lab_pin.sym} 1100 2890 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1100 2860 0 1 {name=l148 lab=VSS}
T {SED: skewed high, drives both dummies; 6 um as six fingers} -40 3170 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 0 3120 0 0 {name=MS3a w=1u l=0.13u ng=1 ad=0.26p as=0.26p pd=1.52u ps=1.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} -20 3120 0 0 {name=l150 lab=SEN}
C {lab_pin.sym} 20 3150 0 1 {name=l151 lab=SED}
C {lab_pin.sym} 20 3120 0 1 {name=l152 lab=VDD}
C {sym/rom_pmos.sym} 360 3120 0 0 {name=MS3b w=1u l=0.13u ng=1 ad=0.26p as=0.26p pd=1.52u ps=1.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3090 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 340 3120 0 0 {name=l154 lab=SEN}
C {lab_pin.sym} 380 3150 0 1 {name=l155 lab=SED}
C {lab_pin.sym} 380 3120 0 1 {name=l156 lab=VDD}
C {sym/rom_pmos.sym} 720 3120 0 0 {name=MS3c w=1u l=0.13u ng=1 ad=0.26p as=0.26p pd=1.52u ps=1.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3090 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 700 3120 0 0 {name=l158 lab=SEN}
C {lab_pin.sym} 740 3150 0 1 {name=l159 lab=SED}
C {lab_pin.sym} 740 3120 0 1 {name=l160 lab=VDD}
C {sym/rom_pmos.sym} 1080 3120 0 0 {name=MS3d w=1u l=0.13u ng=1 ad=0.26p as=0.26p pd=1.52u ps=1.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3090 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1060 3120 0 0 {name=l162 lab=SEN}
C {lab_pin.sym} 1100 3150 0 1 {name=l163 lab=SED}
C {lab_pin.sym} 1100 3120 0 1 {name=l164 lab=VDD}
C {sym/rom_pmos.sym} 1440 3120 0 0 {name=MS3e w=1u l=0.13u ng=1 ad=0.26p as=0.26p pd=1.52u ps=1.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3090 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1420 3120 0 0 {name=l166 lab=SEN}
C {lab_pin.sym} 1460 3150 0 1 {name=l167 lab=SED}
C {lab_pin.sym} 1460 3120 0 1 {name=l168 lab=VDD}
C {sym/rom_pmos.sym} 1800 3120 0 0 {name=MS3f w=1u l=0.13u ng=1 ad=0.26p as=0.26p pd=1.52u ps=1.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3090 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1780 3120 0 0 {name=l170 lab=SEN}
C {lab_pin.sym} 1820 3150 0 1 {name=l171 lab=SED}
C {lab_pin.sym} 1820 3120 0 1 {name=l172 lab=VDD}
C {sym/rom_nmos.sym} 2160 3120 0 0 {name=MS4 w=0.5u l=0.13u ng=1 ad=0.13p as=0.13p pd=1.02u ps=1.02u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 3090 0 1 {name=l173 lab=SED}
C {lab_pin.sym} 2140 3120 0 0 {name=l174 lab=SEN}
C {lab_pin.sym} 2180 3150 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2180 3120 0 1 {name=l176 lab=VSS}
T {X inverters, equal load on XA and XB; N 0.3 (from 0.5) so XBN rises as soon as XB falls below VDD - |Vtp|} -40 3430 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 0 3380 0 0 {name=M11a w=0.74u l=0.13u ng=1 ad=0.1924p as=0.1924p pd=1.26u ps=1.26u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} -20 3380 0 0 {name=l178 lab=XA}
C {lab_pin.sym} 20 3410 0 1 {name=l179 lab=XAN}
C {lab_pin.sym} 20 3380 0 1 {name=l180 lab=VDD}
C {sym/rom_pmos.sym} 360 3380 0 0 {name=M11b w=0.74u l=0.13u ng=1 ad=0.1924p as=0.1924p pd=1.26u ps=1.26u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3350 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 340 3380 0 0 {name=l182 lab=XA}
C {lab_pin.sym} 380 3410 0 1 {name=l183 lab=XAN}
C {lab_pin.sym} 380 3380 0 1 {name=l184 lab=VDD}
C {sym/rom_nmos.sym} 720 3380 0 0 {name=M12 w=0.3u l=0.13u ng=1 ad=0.078p as=0.078p pd=0.82u ps=0.82u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3350 0 1 {name=l185 lab=XAN}
C {lab_pin.sym} 700 3380 0 0 {name=l186 lab=XA}
C {lab_pin.sym} 740 3410 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 740 3380 0 1 {name=l188 lab=VSS}
C {sym/rom_pmos.sym} 1080 3380 0 0 {name=M13a w=0.74u l=0.13u ng=1 ad=0.1924p as=0.1924p pd=1.26u ps=1.26u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3350 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1060 3380 0 0 {name=l190 lab=XB}
C {lab_pin.sym} 1100 3410 0 1 {name=l191 lab=XBN}
C {lab_pin.sym} 1100 3380 0 1 {name=l192 lab=VDD}
C {sym/rom_pmos.sym} 1440 3380 0 0 {name=M13b w=0.74u l=0.13u ng=1 ad=0.1924p as=0.1924p pd=1.26u ps=1.26u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3350 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 1420 3380 0 0 {name=l194 lab=XB}
C {lab_pin.sym} 1460 3410 0 1 {name=l195 lab=XBN}
C {lab_pin.sym} 1460 3380 0 1 {name=l196 lab=VDD}
C {sym/rom_nmos.sym} 1800 3380 0 0 {name=M14 w=0.3u l=0.13u ng=1 ad=0.078p as=0.078p pd=0.82u ps=0.82u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3350 0 1 {name=l197 lab=XBN}
C {lab_pin.sym} 1780 3380 0 0 {name=l198 lab=XB}
C {lab_pin.sym} 1820 3410 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1820 3380 0 1 {name=l200 lab=VSS}
T {Q and QB drivers: P 2 as three 0.68 fingers (3 loaded XA/XB); Q and QB cross over to run beside XB and XA, which cancels the hysteresis of their gate-drain charge} -40 3690 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 0 3640 0 0 {name=M15a w=0.68u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.2u ps=1.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} -20 3640 0 0 {name=l202 lab=XA}
C {lab_pin.sym} 20 3670 0 1 {name=l203 lab=Q}
C {lab_pin.sym} 20 3640 0 1 {name=l204 lab=VDD}
C {sym/rom_pmos.sym} 360 3640 0 0 {name=M15b w=0.68u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.2u ps=1.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3610 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 340 3640 0 0 {name=l206 lab=XA}
C {lab_pin.sym} 380 3670 0 1 {name=l207 lab=Q}
C {lab_pin.sym} 380 3640 0 1 {name=l208 lab=VDD}
C {sym/rom_pmos.sym} 720 3640 0 0 {name=M15c w=0.68u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.2u ps=1.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3610 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 700 3640 0 0 {name=l210 lab=XA}
C {lab_pin.sym} 740 3670 0 1 {name=l211 lab=Q}
C {lab_pin.sym} 740 3640 0 1 {name=l212 lab=VDD}
C {sym/rom_nmos.sym} 1080 3640 0 0 {name=M16a w=0.74u l=0.13u ng=1 ad=0.1924p as=0.1924p pd=1.26u ps=1.26u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3610 0 1 {name=l213 lab=Q}
C {lab_pin.sym} 1060 3640 0 0 {name=l214 lab=XBN}
C {lab_pin.sym} 1100 3670 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1100 3640 0 1 {name=l216 lab=VSS}
C {sym/rom_nmos.sym} 1440 3640 0 0 {name=M16b w=0.74u l=0.13u ng=1 ad=0.1924p as=0.1924p pd=1.26u ps=1.26u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 3610 0 1 {name=l217 lab=Q}
C {lab_pin.sym} 1420 3640 0 0 {name=l218 lab=XBN}
C {lab_pin.sym} 1460 3670 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1460 3640 0 1 {name=l220 lab=VSS}
C {sym/rom_pmos.sym} 1800 3640 0 0 {name=M17a w=0.68u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.2u ps=1.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3610 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1780 3640 0 0 {name=l222 lab=XB}
C {lab_pin.sym} 1820 3670 0 1 {name=l223 lab=QB}
C {lab_pin.sym} 1820 3640 0 1 {name=l224 lab=VDD}
C {sym/rom_pmos.sym} 2160 3640 0 0 {name=M17b w=0.68u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.2u ps=1.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 3610 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 2140 3640 0 0 {name=l226 lab=XB}
C {lab_pin.sym} 2180 3670 0 1 {name=l227 lab=QB}
C {lab_pin.sym} 2180 3640 0 1 {name=l228 lab=VDD}
C {sym/rom_pmos.sym} 2520 3640 0 0 {name=M17c w=0.68u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.2u ps=1.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 3610 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 2500 3640 0 0 {name=l230 lab=XB}
C {lab_pin.sym} 2540 3670 0 1 {name=l231 lab=QB}
C {lab_pin.sym} 2540 3640 0 1 {name=l232 lab=VDD}
C {sym/rom_nmos.sym} 2880 3640 0 0 {name=M18a w=0.74u l=0.13u ng=1 ad=0.1924p as=0.1924p pd=1.26u ps=1.26u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 3610 0 1 {name=l233 lab=QB}
C {lab_pin.sym} 2860 3640 0 0 {name=l234 lab=XAN}
C {lab_pin.sym} 2900 3670 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 2900 3640 0 1 {name=l236 lab=VSS}
C {sym/rom_nmos.sym} 3240 3640 0 0 {name=M18b w=0.74u l=0.13u ng=1 ad=0.1924p as=0.1924p pd=1.26u ps=1.26u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 3610 0 1 {name=l237 lab=QB}
C {lab_pin.sym} 3220 3640 0 0 {name=l238 lab=XAN}
C {lab_pin.sym} 3260 3670 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 3260 3640 0 1 {name=l240 lab=VSS}
T {keeper, weak so the drivers win} -40 3950 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 0 3900 0 0 {name=M19 w=0.15u l=0.2u ng=1 ad=0.039p as=0.039p pd=0.67u ps=0.67u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} -20 3900 0 0 {name=l242 lab=QB}
C {lab_pin.sym} 20 3930 0 1 {name=l243 lab=Q}
C {lab_pin.sym} 20 3900 0 1 {name=l244 lab=VDD}
C {sym/rom_nmos.sym} 360 3900 0 0 {name=M20 w=0.15u l=0.2u ng=1 ad=0.039p as=0.039p pd=0.67u ps=0.67u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3870 0 1 {name=l245 lab=Q}
C {lab_pin.sym} 340 3900 0 0 {name=l246 lab=QB}
C {lab_pin.sym} 380 3930 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 380 3900 0 1 {name=l248 lab=VSS}
C {sym/rom_pmos.sym} 720 3900 0 0 {name=M21 w=0.15u l=0.2u ng=1 ad=0.039p as=0.039p pd=0.67u ps=0.67u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3870 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 700 3900 0 0 {name=l250 lab=Q}
C {lab_pin.sym} 740 3930 0 1 {name=l251 lab=QB}
C {lab_pin.sym} 740 3900 0 1 {name=l252 lab=VDD}
C {sym/rom_nmos.sym} 1080 3900 0 0 {name=M22 w=0.15u l=0.2u ng=1 ad=0.039p as=0.039p pd=0.67u ps=0.67u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3870 0 1 {name=l253 lab=QB}
C {lab_pin.sym} 1060 3900 0 0 {name=l254 lab=Q}
C {lab_pin.sym} 1100 3930 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 1100 3900 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 4160 0 0 {name=CHOLD model=cap_cmim w=1.2e-6 l=16.49e-6 m=1 spiceprefix=X}
T {DL hold, 31 fF MIM (as 4.5 x 4.5 um), drawn 1.2 x 16.49 um to lie over the column: halves the dip of the channel charge} 320 4210 0 0 0.15 0.15 {}
C {lab_pin.sym} 360 4130 0 1 {name=l257 lab=DL}
C {lab_pin.sym} 360 4190 0 1 {name=l258 lab=VSS}
