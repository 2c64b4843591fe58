v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_pchclamp.sch  Bit-line precharge and clamp pair} 0 -300 0 0 0.4 0.4 {}
T {M1 precharge: 1 um restores the heaviest line within 1 ns at ss} 0 -260 0 0 0.2 0.2 {}
T {M2 clamp: 3.2 um in two fingers holds a line within 60 mV of VDD} 0 -240 0 0 0.2 0.2 {}
T {against an ON 0-cell at fs 1.32 V -40 C (57 mV at 3 um)} 0 -220 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=BL}
C {ipin.sym} -200 20 0 0 {name=p2 lab=PRE_B}
C {ipin.sym} -200 40 0 0 {name=p3 lab=CLMP_B}
C {iopin.sym} -200 60 0 0 {name=p4 lab=VDD}
C {sym/rom_pmos.sym} 200 100 0 0 {name=M1 w=1u l=0.13u ng=1 ad=0.17p as=0.34p pd=1.34u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l101 lab=PRE_B}
C {lab_pin.sym} 220 130 0 1 {name=l102 lab=BL}
C {lab_pin.sym} 220 100 0 1 {name=l103 lab=VDD}
C {sym/rom_pmos.sym} 360 100 0 0 {name=M2 w=3.2u l=0.13u ng=2 ad=0.54p as=0.7p pd=3.9u ps=4.6u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l105 lab=CLMP_B}
C {lab_pin.sym} 380 130 0 1 {name=l106 lab=BL}
C {lab_pin.sym} 380 100 0 1 {name=l107 lab=VDD}
