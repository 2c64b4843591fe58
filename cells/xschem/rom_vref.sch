v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_vref.sch  Trimmed VREF from an rppd string} 0 -600 0 0 0.4 0.4 {}
T {String: 40 equal rppd units of 1 x 1.5 um (455 ohm at tt). TAP0 to TAP7 sit at units 25 to 32, so VREF = VDD*(25+code)/40} 0 -560 0 0 0.2 0.2 {}
T {and every step is one unit. 79 uA at 1.32 V, 105 C, bcs, the most the budget allows, so the tap resistance is as low as it can be.} 0 -540 0 0 0.2 0.2 {}
T {Decoupling is a capacitive copy of the string (40 MIM units on VREF, 25 to VDD, 8 to VSS, 1, 2 and 4 to PLATE0 to PLATE2,} 0 -500 0 0 0.2 0.2 {}
T {which follow TRIM0 to TRIM2). VREF jumps to the new tap at a code change and tracks a supply ramp at every code, so the string} 0 -480 0 0 0.2 0.2 {}
T {settles only a residue of a few mV instead of 7 steps through 4.6 kohm and 10 pF (270 ns at ss).} 0 -460 0 0 0.2 0.2 {}
T {MS0 to MS7: one PMOS per tap, because a TG's NMOS has under 0.45 V of gate drive here. 48 um gives 400 ohm at TAP0 at ss, -40 C.} 200 1470 0 0 0.2 0.2 {}
T {A three-level tree would need three times the width, so TRIM is decoded by NAND3 gates into one level of switches.} 200 1490 0 0 0.2 0.2 {}
T {Unit 12.9 x 12.9 um (252 fF). 9.6 pF of MIM in about 6,400 um2, near the earlier 9 pF. The 16 SAs kick 120 to 180 fC, so 3 mV would need 40 to 60 pF.} 200 1670 0 0 0.2 0.2 {}
T {CVDD and CVSS are short of 25 and 8 units by the VREF wiring, SA inputs and switch junctions (230 fF to VDD, 218 fF to VSS).} 200 1690 0 0 0.2 0.2 {}
T {CTRIMD and CTRIMS take up the remainder. Re-trim them when the SA input or the VREF route changes, since 100 fF off leaves about 7 mV after power-up.} 200 1710 0 0 0.2 0.2 {}
T {MPP/MNP: plate drivers sized with the plate (1, 2, 4 units) to switch in 2 to 3 ns at ss.} 2400 880 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=TRIM2}
C {ipin.sym} -200 20 0 0 {name=p2 lab=TRIM1}
C {ipin.sym} -200 40 0 0 {name=p3 lab=TRIM0}
C {opin.sym} -200 60 0 0 {name=p4 lab=VREF}
C {iopin.sym} -200 80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R1 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 1 {name=l1 lab=S1}
C {lab_pin.sym} 200 130 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/rppd.sym} 360 100 0 0 {name=R2 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 70 0 1 {name=l3 lab=S2}
C {lab_pin.sym} 360 130 0 1 {name=l4 lab=S1}
C {sg13g2_pr/rppd.sym} 520 100 0 0 {name=R3 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 70 0 1 {name=l5 lab=S3}
C {lab_pin.sym} 520 130 0 1 {name=l6 lab=S2}
C {sg13g2_pr/rppd.sym} 680 100 0 0 {name=R4 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 70 0 1 {name=l7 lab=S4}
C {lab_pin.sym} 680 130 0 1 {name=l8 lab=S3}
C {sg13g2_pr/rppd.sym} 840 100 0 0 {name=R5 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 70 0 1 {name=l9 lab=S5}
C {lab_pin.sym} 840 130 0 1 {name=l10 lab=S4}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R6 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 1 {name=l11 lab=S6}
C {lab_pin.sym} 1000 130 0 1 {name=l12 lab=S5}
C {sg13g2_pr/rppd.sym} 1160 100 0 0 {name=R7 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 70 0 1 {name=l13 lab=S7}
C {lab_pin.sym} 1160 130 0 1 {name=l14 lab=S6}
C {sg13g2_pr/rppd.sym} 1320 100 0 0 {name=R8 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 70 0 1 {name=l15 lab=S8}
C {lab_pin.sym} 1320 130 0 1 {name=l16 lab=S7}
C {sg13g2_pr/rppd.sym} 1480 100 0 0 {name=R9 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 70 0 1 {name=l17 lab=S9}
C {lab_pin.sym} 1480 130 0 1 {name=l18 lab=S8}
C {sg13g2_pr/rppd.sym} 1640 100 0 0 {name=R10 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 70 0 1 {name=l19 lab=S10}
C {lab_pin.sym} 1640 130 0 1 {name=l20 lab=S9}
C {sg13g2_pr/rppd.sym} 200 220 0 0 {name=R11 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 190 0 1 {name=l21 lab=S11}
C {lab_pin.sym} 200 250 0 1 {name=l22 lab=S10}
C {sg13g2_pr/rppd.sym} 360 220 0 0 {name=R12 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 190 0 1 {name=l23 lab=S12}
C {lab_pin.sym} 360 250 0 1 {name=l24 lab=S11}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=R13 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 190 0 1 {name=l25 lab=S13}
C {lab_pin.sym} 520 250 0 1 {name=l26 lab=S12}
C {sg13g2_pr/rppd.sym} 680 220 0 0 {name=R14 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 190 0 1 {name=l27 lab=S14}
C {lab_pin.sym} 680 250 0 1 {name=l28 lab=S13}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=R15 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 190 0 1 {name=l29 lab=S15}
C {lab_pin.sym} 840 250 0 1 {name=l30 lab=S14}
C {sg13g2_pr/rppd.sym} 1000 220 0 0 {name=R16 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 190 0 1 {name=l31 lab=S16}
C {lab_pin.sym} 1000 250 0 1 {name=l32 lab=S15}
C {sg13g2_pr/rppd.sym} 1160 220 0 0 {name=R17 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 190 0 1 {name=l33 lab=S17}
C {lab_pin.sym} 1160 250 0 1 {name=l34 lab=S16}
C {sg13g2_pr/rppd.sym} 1320 220 0 0 {name=R18 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 190 0 1 {name=l35 lab=S18}
C {lab_pin.sym} 1320 250 0 1 {name=l36 lab=S17}
C {sg13g2_pr/rppd.sym} 1480 220 0 0 {name=R19 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 190 0 1 {name=l37 lab=S19}
C {lab_pin.sym} 1480 250 0 1 {name=l38 lab=S18}
C {sg13g2_pr/rppd.sym} 1640 220 0 0 {name=R20 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 190 0 1 {name=l39 lab=S20}
C {lab_pin.sym} 1640 250 0 1 {name=l40 lab=S19}
C {sg13g2_pr/rppd.sym} 200 340 0 0 {name=R21 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 310 0 1 {name=l41 lab=S21}
C {lab_pin.sym} 200 370 0 1 {name=l42 lab=S20}
C {sg13g2_pr/rppd.sym} 360 340 0 0 {name=R22 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 310 0 1 {name=l43 lab=S22}
C {lab_pin.sym} 360 370 0 1 {name=l44 lab=S21}
C {sg13g2_pr/rppd.sym} 520 340 0 0 {name=R23 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 310 0 1 {name=l45 lab=S23}
C {lab_pin.sym} 520 370 0 1 {name=l46 lab=S22}
C {sg13g2_pr/rppd.sym} 680 340 0 0 {name=R24 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 310 0 1 {name=l47 lab=S24}
C {lab_pin.sym} 680 370 0 1 {name=l48 lab=S23}
C {sg13g2_pr/rppd.sym} 840 340 0 0 {name=R25 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 310 0 1 {name=l49 lab=TAP0}
C {lab_pin.sym} 840 370 0 1 {name=l50 lab=S24}
C {sg13g2_pr/rppd.sym} 1000 340 0 0 {name=R26 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 310 0 1 {name=l51 lab=TAP1}
C {lab_pin.sym} 1000 370 0 1 {name=l52 lab=TAP0}
C {sg13g2_pr/rppd.sym} 1160 340 0 0 {name=R27 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 310 0 1 {name=l53 lab=TAP2}
C {lab_pin.sym} 1160 370 0 1 {name=l54 lab=TAP1}
C {sg13g2_pr/rppd.sym} 1320 340 0 0 {name=R28 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 310 0 1 {name=l55 lab=TAP3}
C {lab_pin.sym} 1320 370 0 1 {name=l56 lab=TAP2}
C {sg13g2_pr/rppd.sym} 1480 340 0 0 {name=R29 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 310 0 1 {name=l57 lab=TAP4}
C {lab_pin.sym} 1480 370 0 1 {name=l58 lab=TAP3}
C {sg13g2_pr/rppd.sym} 1640 340 0 0 {name=R30 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 310 0 1 {name=l59 lab=TAP5}
C {lab_pin.sym} 1640 370 0 1 {name=l60 lab=TAP4}
C {sg13g2_pr/rppd.sym} 200 460 0 0 {name=R31 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 430 0 1 {name=l61 lab=TAP6}
C {lab_pin.sym} 200 490 0 1 {name=l62 lab=TAP5}
C {sg13g2_pr/rppd.sym} 360 460 0 0 {name=R32 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 430 0 1 {name=l63 lab=TAP7}
C {lab_pin.sym} 360 490 0 1 {name=l64 lab=TAP6}
C {sg13g2_pr/rppd.sym} 520 460 0 0 {name=R33 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 430 0 1 {name=l65 lab=S33}
C {lab_pin.sym} 520 490 0 1 {name=l66 lab=TAP7}
C {sg13g2_pr/rppd.sym} 680 460 0 0 {name=R34 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 430 0 1 {name=l67 lab=S34}
C {lab_pin.sym} 680 490 0 1 {name=l68 lab=S33}
C {sg13g2_pr/rppd.sym} 840 460 0 0 {name=R35 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 430 0 1 {name=l69 lab=S35}
C {lab_pin.sym} 840 490 0 1 {name=l70 lab=S34}
C {sg13g2_pr/rppd.sym} 1000 460 0 0 {name=R36 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 430 0 1 {name=l71 lab=S36}
C {lab_pin.sym} 1000 490 0 1 {name=l72 lab=S35}
C {sg13g2_pr/rppd.sym} 1160 460 0 0 {name=R37 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 430 0 1 {name=l73 lab=S37}
C {lab_pin.sym} 1160 490 0 1 {name=l74 lab=S36}
C {sg13g2_pr/rppd.sym} 1320 460 0 0 {name=R38 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 430 0 1 {name=l75 lab=S38}
C {lab_pin.sym} 1320 490 0 1 {name=l76 lab=S37}
C {sg13g2_pr/rppd.sym} 1480 460 0 0 {name=R39 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 430 0 1 {name=l77 lab=S39}
C {lab_pin.sym} 1480 490 0 1 {name=l78 lab=S38}
C {sg13g2_pr/rppd.sym} 1640 460 0 0 {name=R40 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 430 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1640 490 0 1 {name=l80 lab=S39}
C {sym/rom_pmos.sym} 200 700 0 0 {name=MPI2 w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 180 700 0 0 {name=l82 lab=TRIM2}
C {lab_pin.sym} 220 730 0 1 {name=l83 lab=TRIM2_B}
C {lab_pin.sym} 220 700 0 1 {name=l84 lab=VDD}
C {sym/rom_nmos.sym} 200 800 0 0 {name=MNI2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l85 lab=TRIM2_B}
C {lab_pin.sym} 180 800 0 0 {name=l86 lab=TRIM2}
C {lab_pin.sym} 220 830 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l88 lab=VSS}
C {sym/rom_pmos.sym} 400 700 0 0 {name=MPI1 w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 380 700 0 0 {name=l90 lab=TRIM1}
C {lab_pin.sym} 420 730 0 1 {name=l91 lab=TRIM1_B}
C {lab_pin.sym} 420 700 0 1 {name=l92 lab=VDD}
C {sym/rom_nmos.sym} 400 800 0 0 {name=MNI1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l93 lab=TRIM1_B}
C {lab_pin.sym} 380 800 0 0 {name=l94 lab=TRIM1}
C {lab_pin.sym} 420 830 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l96 lab=VSS}
C {sym/rom_pmos.sym} 600 700 0 0 {name=MPI0 w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 580 700 0 0 {name=l98 lab=TRIM0}
C {lab_pin.sym} 620 730 0 1 {name=l99 lab=TRIM0_B}
C {lab_pin.sym} 620 700 0 1 {name=l100 lab=VDD}
C {sym/rom_nmos.sym} 600 800 0 0 {name=MNI0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l101 lab=TRIM0_B}
C {lab_pin.sym} 580 800 0 0 {name=l102 lab=TRIM0}
C {lab_pin.sym} 620 830 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l104 lab=VSS}
C {sym/rom_pmos.sym} 200 1000 0 0 {name=MPD0_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l106 lab=TRIM2_B}
C {lab_pin.sym} 220 1030 0 1 {name=l107 lab=SEL_B0}
C {lab_pin.sym} 220 1000 0 1 {name=l108 lab=VDD}
C {sym/rom_pmos.sym} 200 1100 0 0 {name=MPD0_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 180 1100 0 0 {name=l110 lab=TRIM1_B}
C {lab_pin.sym} 220 1130 0 1 {name=l111 lab=SEL_B0}
C {lab_pin.sym} 220 1100 0 1 {name=l112 lab=VDD}
C {sym/rom_pmos.sym} 200 1200 0 0 {name=MPD0_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l114 lab=TRIM0_B}
C {lab_pin.sym} 220 1230 0 1 {name=l115 lab=SEL_B0}
C {lab_pin.sym} 220 1200 0 1 {name=l116 lab=VDD}
C {sym/rom_nmos.sym} 320 1000 0 0 {name=MND0_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 1 {name=l117 lab=SEL_B0}
C {lab_pin.sym} 300 1000 0 0 {name=l118 lab=TRIM2_B}
C {lab_pin.sym} 340 1030 0 1 {name=l119 lab=D0_1}
C {lab_pin.sym} 340 1000 0 1 {name=l120 lab=VSS}
C {sym/rom_nmos.sym} 320 1100 0 0 {name=MND0_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l121 lab=D0_1}
C {lab_pin.sym} 300 1100 0 0 {name=l122 lab=TRIM1_B}
C {lab_pin.sym} 340 1130 0 1 {name=l123 lab=D0_2}
C {lab_pin.sym} 340 1100 0 1 {name=l124 lab=VSS}
C {sym/rom_nmos.sym} 320 1200 0 0 {name=MND0_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l125 lab=D0_2}
C {lab_pin.sym} 300 1200 0 0 {name=l126 lab=TRIM0_B}
C {lab_pin.sym} 340 1230 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 340 1200 0 1 {name=l128 lab=VSS}
C {sym/rom_pmos.sym} 200 1400 0 0 {name=MS0 w=48u l=0.13u ng=8 ad=8.16p as=9.6p pd=50.72u ps=63.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l129 lab=TAP0}
C {lab_pin.sym} 180 1400 0 0 {name=l130 lab=SEL_B0}
C {lab_pin.sym} 220 1430 0 1 {name=l131 lab=VREF}
C {lab_pin.sym} 220 1400 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 320 1400 0 0 {name=CW0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l133 lab=TAP0}
C {lab_pin.sym} 320 1430 0 1 {name=l134 lab=VSS}
C {sym/rom_pmos.sym} 460 1000 0 0 {name=MPD1_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 440 1000 0 0 {name=l136 lab=TRIM2_B}
C {lab_pin.sym} 480 1030 0 1 {name=l137 lab=SEL_B1}
C {lab_pin.sym} 480 1000 0 1 {name=l138 lab=VDD}
C {sym/rom_pmos.sym} 460 1100 0 0 {name=MPD1_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1070 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 440 1100 0 0 {name=l140 lab=TRIM1_B}
C {lab_pin.sym} 480 1130 0 1 {name=l141 lab=SEL_B1}
C {lab_pin.sym} 480 1100 0 1 {name=l142 lab=VDD}
C {sym/rom_pmos.sym} 460 1200 0 0 {name=MPD1_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 440 1200 0 0 {name=l144 lab=TRIM0}
C {lab_pin.sym} 480 1230 0 1 {name=l145 lab=SEL_B1}
C {lab_pin.sym} 480 1200 0 1 {name=l146 lab=VDD}
C {sym/rom_nmos.sym} 580 1000 0 0 {name=MND1_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l147 lab=SEL_B1}
C {lab_pin.sym} 560 1000 0 0 {name=l148 lab=TRIM2_B}
C {lab_pin.sym} 600 1030 0 1 {name=l149 lab=D1_1}
C {lab_pin.sym} 600 1000 0 1 {name=l150 lab=VSS}
C {sym/rom_nmos.sym} 580 1100 0 0 {name=MND1_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1070 0 1 {name=l151 lab=D1_1}
C {lab_pin.sym} 560 1100 0 0 {name=l152 lab=TRIM1_B}
C {lab_pin.sym} 600 1130 0 1 {name=l153 lab=D1_2}
C {lab_pin.sym} 600 1100 0 1 {name=l154 lab=VSS}
C {sym/rom_nmos.sym} 580 1200 0 0 {name=MND1_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l155 lab=D1_2}
C {lab_pin.sym} 560 1200 0 0 {name=l156 lab=TRIM0}
C {lab_pin.sym} 600 1230 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 600 1200 0 1 {name=l158 lab=VSS}
C {sym/rom_pmos.sym} 460 1400 0 0 {name=MS1 w=48u l=0.13u ng=8 ad=8.16p as=9.6p pd=50.72u ps=63.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1370 0 1 {name=l159 lab=TAP1}
C {lab_pin.sym} 440 1400 0 0 {name=l160 lab=SEL_B1}
C {lab_pin.sym} 480 1430 0 1 {name=l161 lab=VREF}
C {lab_pin.sym} 480 1400 0 1 {name=l162 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 580 1400 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 580 1370 0 1 {name=l163 lab=TAP1}
C {lab_pin.sym} 580 1430 0 1 {name=l164 lab=VSS}
C {sym/rom_pmos.sym} 720 1000 0 0 {name=MPD2_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 700 1000 0 0 {name=l166 lab=TRIM2_B}
C {lab_pin.sym} 740 1030 0 1 {name=l167 lab=SEL_B2}
C {lab_pin.sym} 740 1000 0 1 {name=l168 lab=VDD}
C {sym/rom_pmos.sym} 720 1100 0 0 {name=MPD2_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 700 1100 0 0 {name=l170 lab=TRIM1}
C {lab_pin.sym} 740 1130 0 1 {name=l171 lab=SEL_B2}
C {lab_pin.sym} 740 1100 0 1 {name=l172 lab=VDD}
C {sym/rom_pmos.sym} 720 1200 0 0 {name=MPD2_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 700 1200 0 0 {name=l174 lab=TRIM0_B}
C {lab_pin.sym} 740 1230 0 1 {name=l175 lab=SEL_B2}
C {lab_pin.sym} 740 1200 0 1 {name=l176 lab=VDD}
C {sym/rom_nmos.sym} 840 1000 0 0 {name=MND2_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l177 lab=SEL_B2}
C {lab_pin.sym} 820 1000 0 0 {name=l178 lab=TRIM2_B}
C {lab_pin.sym} 860 1030 0 1 {name=l179 lab=D2_1}
C {lab_pin.sym} 860 1000 0 1 {name=l180 lab=VSS}
C {sym/rom_nmos.sym} 840 1100 0 0 {name=MND2_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l181 lab=D2_1}
C {lab_pin.sym} 820 1100 0 0 {name=l182 lab=TRIM1}
C {lab_pin.sym} 860 1130 0 1 {name=l183 lab=D2_2}
C {lab_pin.sym} 860 1100 0 1 {name=l184 lab=VSS}
C {sym/rom_nmos.sym} 840 1200 0 0 {name=MND2_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l185 lab=D2_2}
C {lab_pin.sym} 820 1200 0 0 {name=l186 lab=TRIM0_B}
C {lab_pin.sym} 860 1230 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 860 1200 0 1 {name=l188 lab=VSS}
C {sym/rom_pmos.sym} 720 1400 0 0 {name=MS2 w=48u l=0.13u ng=8 ad=8.16p as=9.6p pd=50.72u ps=63.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l189 lab=TAP2}
C {lab_pin.sym} 700 1400 0 0 {name=l190 lab=SEL_B2}
C {lab_pin.sym} 740 1430 0 1 {name=l191 lab=VREF}
C {lab_pin.sym} 740 1400 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 840 1400 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 1370 0 1 {name=l193 lab=TAP2}
C {lab_pin.sym} 840 1430 0 1 {name=l194 lab=VSS}
C {sym/rom_pmos.sym} 980 1000 0 0 {name=MPD3_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 960 1000 0 0 {name=l196 lab=TRIM2_B}
C {lab_pin.sym} 1000 1030 0 1 {name=l197 lab=SEL_B3}
C {lab_pin.sym} 1000 1000 0 1 {name=l198 lab=VDD}
C {sym/rom_pmos.sym} 980 1100 0 0 {name=MPD3_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 960 1100 0 0 {name=l200 lab=TRIM1}
C {lab_pin.sym} 1000 1130 0 1 {name=l201 lab=SEL_B3}
C {lab_pin.sym} 1000 1100 0 1 {name=l202 lab=VDD}
C {sym/rom_pmos.sym} 980 1200 0 0 {name=MPD3_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 960 1200 0 0 {name=l204 lab=TRIM0}
C {lab_pin.sym} 1000 1230 0 1 {name=l205 lab=SEL_B3}
C {lab_pin.sym} 1000 1200 0 1 {name=l206 lab=VDD}
C {sym/rom_nmos.sym} 1100 1000 0 0 {name=MND3_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l207 lab=SEL_B3}
C {lab_pin.sym} 1080 1000 0 0 {name=l208 lab=TRIM2_B}
C {lab_pin.sym} 1120 1030 0 1 {name=l209 lab=D3_1}
C {lab_pin.sym} 1120 1000 0 1 {name=l210 lab=VSS}
C {sym/rom_nmos.sym} 1100 1100 0 0 {name=MND3_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 1 {name=l211 lab=D3_1}
C {lab_pin.sym} 1080 1100 0 0 {name=l212 lab=TRIM1}
C {lab_pin.sym} 1120 1130 0 1 {name=l213 lab=D3_2}
C {lab_pin.sym} 1120 1100 0 1 {name=l214 lab=VSS}
C {sym/rom_nmos.sym} 1100 1200 0 0 {name=MND3_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l215 lab=D3_2}
C {lab_pin.sym} 1080 1200 0 0 {name=l216 lab=TRIM0}
C {lab_pin.sym} 1120 1230 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 1120 1200 0 1 {name=l218 lab=VSS}
C {sym/rom_pmos.sym} 980 1400 0 0 {name=MS3 w=48u l=0.13u ng=8 ad=8.16p as=9.6p pd=50.72u ps=63.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 1 {name=l219 lab=TAP3}
C {lab_pin.sym} 960 1400 0 0 {name=l220 lab=SEL_B3}
C {lab_pin.sym} 1000 1430 0 1 {name=l221 lab=VREF}
C {lab_pin.sym} 1000 1400 0 1 {name=l222 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1100 1400 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 1370 0 1 {name=l223 lab=TAP3}
C {lab_pin.sym} 1100 1430 0 1 {name=l224 lab=VSS}
C {sym/rom_pmos.sym} 1240 1000 0 0 {name=MPD4_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 970 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 1220 1000 0 0 {name=l226 lab=TRIM2}
C {lab_pin.sym} 1260 1030 0 1 {name=l227 lab=SEL_B4}
C {lab_pin.sym} 1260 1000 0 1 {name=l228 lab=VDD}
C {sym/rom_pmos.sym} 1240 1100 0 0 {name=MPD4_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 1220 1100 0 0 {name=l230 lab=TRIM1_B}
C {lab_pin.sym} 1260 1130 0 1 {name=l231 lab=SEL_B4}
C {lab_pin.sym} 1260 1100 0 1 {name=l232 lab=VDD}
C {sym/rom_pmos.sym} 1240 1200 0 0 {name=MPD4_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l234 lab=TRIM0_B}
C {lab_pin.sym} 1260 1230 0 1 {name=l235 lab=SEL_B4}
C {lab_pin.sym} 1260 1200 0 1 {name=l236 lab=VDD}
C {sym/rom_nmos.sym} 1360 1000 0 0 {name=MND4_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 970 0 1 {name=l237 lab=SEL_B4}
C {lab_pin.sym} 1340 1000 0 0 {name=l238 lab=TRIM2}
C {lab_pin.sym} 1380 1030 0 1 {name=l239 lab=D4_1}
C {lab_pin.sym} 1380 1000 0 1 {name=l240 lab=VSS}
C {sym/rom_nmos.sym} 1360 1100 0 0 {name=MND4_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1070 0 1 {name=l241 lab=D4_1}
C {lab_pin.sym} 1340 1100 0 0 {name=l242 lab=TRIM1_B}
C {lab_pin.sym} 1380 1130 0 1 {name=l243 lab=D4_2}
C {lab_pin.sym} 1380 1100 0 1 {name=l244 lab=VSS}
C {sym/rom_nmos.sym} 1360 1200 0 0 {name=MND4_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1170 0 1 {name=l245 lab=D4_2}
C {lab_pin.sym} 1340 1200 0 0 {name=l246 lab=TRIM0_B}
C {lab_pin.sym} 1380 1230 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1380 1200 0 1 {name=l248 lab=VSS}
C {sym/rom_pmos.sym} 1240 1400 0 0 {name=MS4 w=48u l=0.13u ng=8 ad=8.16p as=9.6p pd=50.72u ps=63.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 1 {name=l249 lab=TAP4}
C {lab_pin.sym} 1220 1400 0 0 {name=l250 lab=SEL_B4}
C {lab_pin.sym} 1260 1430 0 1 {name=l251 lab=VREF}
C {lab_pin.sym} 1260 1400 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1360 1400 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1360 1370 0 1 {name=l253 lab=TAP4}
C {lab_pin.sym} 1360 1430 0 1 {name=l254 lab=VSS}
C {sym/rom_pmos.sym} 1500 1000 0 0 {name=MPD5_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 1480 1000 0 0 {name=l256 lab=TRIM2}
C {lab_pin.sym} 1520 1030 0 1 {name=l257 lab=SEL_B5}
C {lab_pin.sym} 1520 1000 0 1 {name=l258 lab=VDD}
C {sym/rom_pmos.sym} 1500 1100 0 0 {name=MPD5_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 1480 1100 0 0 {name=l260 lab=TRIM1_B}
C {lab_pin.sym} 1520 1130 0 1 {name=l261 lab=SEL_B5}
C {lab_pin.sym} 1520 1100 0 1 {name=l262 lab=VDD}
C {sym/rom_pmos.sym} 1500 1200 0 0 {name=MPD5_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 1480 1200 0 0 {name=l264 lab=TRIM0}
C {lab_pin.sym} 1520 1230 0 1 {name=l265 lab=SEL_B5}
C {lab_pin.sym} 1520 1200 0 1 {name=l266 lab=VDD}
C {sym/rom_nmos.sym} 1620 1000 0 0 {name=MND5_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 970 0 1 {name=l267 lab=SEL_B5}
C {lab_pin.sym} 1600 1000 0 0 {name=l268 lab=TRIM2}
C {lab_pin.sym} 1640 1030 0 1 {name=l269 lab=D5_1}
C {lab_pin.sym} 1640 1000 0 1 {name=l270 lab=VSS}
C {sym/rom_nmos.sym} 1620 1100 0 0 {name=MND5_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1070 0 1 {name=l271 lab=D5_1}
C {lab_pin.sym} 1600 1100 0 0 {name=l272 lab=TRIM1_B}
C {lab_pin.sym} 1640 1130 0 1 {name=l273 lab=D5_2}
C {lab_pin.sym} 1640 1100 0 1 {name=l274 lab=VSS}
C {sym/rom_nmos.sym} 1620 1200 0 0 {name=MND5_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1170 0 1 {name=l275 lab=D5_2}
C {lab_pin.sym} 1600 1200 0 0 {name=l276 lab=TRIM0}
C {lab_pin.sym} 1640 1230 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 1640 1200 0 1 {name=l278 lab=VSS}
C {sym/rom_pmos.sym} 1500 1400 0 0 {name=MS5 w=48u l=0.13u ng=8 ad=8.16p as=9.6p pd=50.72u ps=63.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l279 lab=TAP5}
C {lab_pin.sym} 1480 1400 0 0 {name=l280 lab=SEL_B5}
C {lab_pin.sym} 1520 1430 0 1 {name=l281 lab=VREF}
C {lab_pin.sym} 1520 1400 0 1 {name=l282 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1620 1400 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l283 lab=TAP5}
C {lab_pin.sym} 1620 1430 0 1 {name=l284 lab=VSS}
C {sym/rom_pmos.sym} 1760 1000 0 0 {name=MPD6_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 970 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 1740 1000 0 0 {name=l286 lab=TRIM2}
C {lab_pin.sym} 1780 1030 0 1 {name=l287 lab=SEL_B6}
C {lab_pin.sym} 1780 1000 0 1 {name=l288 lab=VDD}
C {sym/rom_pmos.sym} 1760 1100 0 0 {name=MPD6_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1070 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 1740 1100 0 0 {name=l290 lab=TRIM1}
C {lab_pin.sym} 1780 1130 0 1 {name=l291 lab=SEL_B6}
C {lab_pin.sym} 1780 1100 0 1 {name=l292 lab=VDD}
C {sym/rom_pmos.sym} 1760 1200 0 0 {name=MPD6_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 1740 1200 0 0 {name=l294 lab=TRIM0_B}
C {lab_pin.sym} 1780 1230 0 1 {name=l295 lab=SEL_B6}
C {lab_pin.sym} 1780 1200 0 1 {name=l296 lab=VDD}
C {sym/rom_nmos.sym} 1880 1000 0 0 {name=MND6_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 970 0 1 {name=l297 lab=SEL_B6}
C {lab_pin.sym} 1860 1000 0 0 {name=l298 lab=TRIM2}
C {lab_pin.sym} 1900 1030 0 1 {name=l299 lab=D6_1}
C {lab_pin.sym} 1900 1000 0 1 {name=l300 lab=VSS}
C {sym/rom_nmos.sym} 1880 1100 0 0 {name=MND6_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 1 {name=l301 lab=D6_1}
C {lab_pin.sym} 1860 1100 0 0 {name=l302 lab=TRIM1}
C {lab_pin.sym} 1900 1130 0 1 {name=l303 lab=D6_2}
C {lab_pin.sym} 1900 1100 0 1 {name=l304 lab=VSS}
C {sym/rom_nmos.sym} 1880 1200 0 0 {name=MND6_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 1 {name=l305 lab=D6_2}
C {lab_pin.sym} 1860 1200 0 0 {name=l306 lab=TRIM0_B}
C {lab_pin.sym} 1900 1230 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1900 1200 0 1 {name=l308 lab=VSS}
C {sym/rom_pmos.sym} 1760 1400 0 0 {name=MS6 w=48u l=0.13u ng=8 ad=8.16p as=9.6p pd=50.72u ps=63.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1370 0 1 {name=l309 lab=TAP6}
C {lab_pin.sym} 1740 1400 0 0 {name=l310 lab=SEL_B6}
C {lab_pin.sym} 1780 1430 0 1 {name=l311 lab=VREF}
C {lab_pin.sym} 1780 1400 0 1 {name=l312 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1880 1400 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1880 1370 0 1 {name=l313 lab=TAP6}
C {lab_pin.sym} 1880 1430 0 1 {name=l314 lab=VSS}
C {sym/rom_pmos.sym} 2020 1000 0 0 {name=MPD7_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 970 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 2000 1000 0 0 {name=l316 lab=TRIM2}
C {lab_pin.sym} 2040 1030 0 1 {name=l317 lab=SEL_B7}
C {lab_pin.sym} 2040 1000 0 1 {name=l318 lab=VDD}
C {sym/rom_pmos.sym} 2020 1100 0 0 {name=MPD7_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1070 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 2000 1100 0 0 {name=l320 lab=TRIM1}
C {lab_pin.sym} 2040 1130 0 1 {name=l321 lab=SEL_B7}
C {lab_pin.sym} 2040 1100 0 1 {name=l322 lab=VDD}
C {sym/rom_pmos.sym} 2020 1200 0 0 {name=MPD7_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1170 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 2000 1200 0 0 {name=l324 lab=TRIM0}
C {lab_pin.sym} 2040 1230 0 1 {name=l325 lab=SEL_B7}
C {lab_pin.sym} 2040 1200 0 1 {name=l326 lab=VDD}
C {sym/rom_nmos.sym} 2140 1000 0 0 {name=MND7_0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 970 0 1 {name=l327 lab=SEL_B7}
C {lab_pin.sym} 2120 1000 0 0 {name=l328 lab=TRIM2}
C {lab_pin.sym} 2160 1030 0 1 {name=l329 lab=D7_1}
C {lab_pin.sym} 2160 1000 0 1 {name=l330 lab=VSS}
C {sym/rom_nmos.sym} 2140 1100 0 0 {name=MND7_1 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1070 0 1 {name=l331 lab=D7_1}
C {lab_pin.sym} 2120 1100 0 0 {name=l332 lab=TRIM1}
C {lab_pin.sym} 2160 1130 0 1 {name=l333 lab=D7_2}
C {lab_pin.sym} 2160 1100 0 1 {name=l334 lab=VSS}
C {sym/rom_nmos.sym} 2140 1200 0 0 {name=MND7_2 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1170 0 1 {name=l335 lab=D7_2}
C {lab_pin.sym} 2120 1200 0 0 {name=l336 lab=TRIM0}
C {lab_pin.sym} 2160 1230 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 2160 1200 0 1 {name=l338 lab=VSS}
C {sym/rom_pmos.sym} 2020 1400 0 0 {name=MS7 w=48u l=0.13u ng=8 ad=8.16p as=9.6p pd=50.72u ps=63.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1370 0 1 {name=l339 lab=TAP7}
C {lab_pin.sym} 2000 1400 0 0 {name=l340 lab=SEL_B7}
C {lab_pin.sym} 2040 1430 0 1 {name=l341 lab=VREF}
C {lab_pin.sym} 2040 1400 0 1 {name=l342 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2140 1400 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2140 1370 0 1 {name=l343 lab=TAP7}
C {lab_pin.sym} 2140 1430 0 1 {name=l344 lab=VSS}
C {sym/rom_pmos.sym} 2400 700 0 0 {name=MPP0 w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l1001 lab=VDD}
C {lab_pin.sym} 2380 700 0 0 {name=l1002 lab=TRIM0_B}
C {lab_pin.sym} 2420 730 0 1 {name=l1003 lab=PLATE0}
C {lab_pin.sym} 2420 700 0 1 {name=l1004 lab=VDD}
C {sym/rom_nmos.sym} 2400 800 0 0 {name=MNP0 w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l1005 lab=PLATE0}
C {lab_pin.sym} 2380 800 0 0 {name=l1006 lab=TRIM0_B}
C {lab_pin.sym} 2420 830 0 1 {name=l1007 lab=VSS}
C {lab_pin.sym} 2420 800 0 1 {name=l1008 lab=VSS}
C {sym/rom_pmos.sym} 2660 700 0 0 {name=MPP1 w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 670 0 1 {name=l1009 lab=VDD}
C {lab_pin.sym} 2640 700 0 0 {name=l1010 lab=TRIM1_B}
C {lab_pin.sym} 2680 730 0 1 {name=l1011 lab=PLATE1}
C {lab_pin.sym} 2680 700 0 1 {name=l1012 lab=VDD}
C {sym/rom_nmos.sym} 2660 800 0 0 {name=MNP1 w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 770 0 1 {name=l1013 lab=PLATE1}
C {lab_pin.sym} 2640 800 0 0 {name=l1014 lab=TRIM1_B}
C {lab_pin.sym} 2680 830 0 1 {name=l1015 lab=VSS}
C {lab_pin.sym} 2680 800 0 1 {name=l1016 lab=VSS}
C {sym/rom_pmos.sym} 2920 700 0 0 {name=MPP2 w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 670 0 1 {name=l1017 lab=VDD}
C {lab_pin.sym} 2900 700 0 0 {name=l1018 lab=TRIM2_B}
C {lab_pin.sym} 2940 730 0 1 {name=l1019 lab=PLATE2}
C {lab_pin.sym} 2940 700 0 1 {name=l1020 lab=VDD}
C {sym/rom_nmos.sym} 2920 800 0 0 {name=MNP2 w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 770 0 1 {name=l1021 lab=PLATE2}
C {lab_pin.sym} 2900 800 0 0 {name=l1022 lab=TRIM2_B}
C {lab_pin.sym} 2940 830 0 1 {name=l1023 lab=VSS}
C {lab_pin.sym} 2940 800 0 1 {name=l1024 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=CVDD model=cap_cmim w=12.9e-6 l=12.9e-6 m=24 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 1 {name=l1025 lab=VREF}
C {lab_pin.sym} 200 1630 0 1 {name=l1026 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=CVSS model=cap_cmim w=12.9e-6 l=12.9e-6 m=7 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 1 {name=l1027 lab=VREF}
C {lab_pin.sym} 400 1630 0 1 {name=l1028 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=CTRIMD model=cap_cmim w=3.75e-6 l=3.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 1 {name=l1029 lab=VREF}
C {lab_pin.sym} 1400 1630 0 1 {name=l1030 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=CTRIMS model=cap_cmim w=4.69e-6 l=4.69e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 1 {name=l1031 lab=VREF}
C {lab_pin.sym} 600 1630 0 1 {name=l1032 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=CP0 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l1033 lab=VREF}
C {lab_pin.sym} 800 1630 0 1 {name=l1034 lab=PLATE0}
C {sg13g2_pr/cap_cmim.sym} 1000 1600 0 0 {name=CP1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 1 {name=l1035 lab=VREF}
C {lab_pin.sym} 1000 1630 0 1 {name=l1036 lab=PLATE1}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CP2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 1 {name=l1037 lab=VREF}
C {lab_pin.sym} 1200 1630 0 1 {name=l1038 lab=PLATE2}
