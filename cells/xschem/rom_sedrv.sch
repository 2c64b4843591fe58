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
T {SE = NOR(CLK, RDENB) in one stage, because CLK is driven from the pin through 50 ohm} 200 -360 0 0 0.2 0.2 {}
T {and its 90 fF gate load costs little. RDENB is buffered, which only delays the SE fall.} 200 -340 0 0 0.2 0.2 {}
C {sym/rom_pmos.sym} 0 0 0 0 {name=M1 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RDENB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=RDEN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {RDENB buffer, light load on the stdcell} -40 50 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 360 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=RDEN}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=RDENB}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
C {sym/rom_pmos.sym} 720 0 0 0 {name=M3 w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=RDEN}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=RDENBI}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDD}
T {drives the 80 um gate of M5} 680 50 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 1080 0 0 0 {name=M4 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=RDENBI}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=RDEN}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
C {sym/rom_pmos.sym} 0 260 0 0 {name=M5 w=80u l=0.13u ng=16 ad=15.2p as=21.2p pd=88.8u ps=132u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=RDENBI}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=NP}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VDD}
T {NOR pull-up, 80 um per device: at 40 um SE came 91 ps after CLK at ss -40 C and the code 0 0-read of the drawn SA settled too late} -40 310 0 0 0.15 0.15 {}
C {sym/rom_pmos.sym} 360 260 0 0 {name=M6 w=80u l=0.13u ng=16 ad=15.2p as=21.2p pd=88.8u ps=132u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=NP}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} 380 290 0 1 {name=l23 lab=SE}
C {lab_pin.sym} 380 260 0 1 {name=l24 lab=VDD}
T {CLK next to SE, one stage from the pin} 320 310 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 720 260 0 0 {name=M7 w=4u l=0.13u ng=2 ad=0.76p as=1.06p pd=4.44u ps=6.6u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l25 lab=SE}
C {lab_pin.sym} 700 260 0 0 {name=l26 lab=CLK}
C {lab_pin.sym} 740 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 740 260 0 1 {name=l28 lab=VSS}
T {NOR pull-down, SE fall is not timed} 680 310 0 0 0.15 0.15 {}
C {sym/rom_nmos.sym} 1080 260 0 0 {name=M8 w=4u l=0.13u ng=2 ad=0.76p as=1.06p pd=4.44u ps=6.6u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l29 lab=SE}
C {lab_pin.sym} 1060 260 0 0 {name=l30 lab=RDENBI}
C {lab_pin.sym} 1100 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1100 260 0 1 {name=l32 lab=VSS}
