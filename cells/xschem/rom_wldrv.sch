v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_wldrv.sch  Word-line driver inverter} 0 -300 0 0 0.4 0.4 {}
T {Load: 64 cell gates (22 fF) and 61 um of poly (6 fF, 2 kohm)} 0 -260 0 0 0.2 0.2 {}
T {M1/M2 2.0/1.0 um: far-end WL 50% within 150 ps at ss} 0 -240 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=WLB}
C {opin.sym} -200 20 0 0 {name=p2 lab=WL}
C {iopin.sym} -200 40 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 60 0 0 {name=p4 lab=VSS}
C {sym/rom_pmos.sym} 200 100 0 0 {name=M1 w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l101 lab=WLB}
C {lab_pin.sym} 220 130 0 1 {name=l102 lab=WL}
C {lab_pin.sym} 220 100 0 1 {name=l103 lab=VDD}
C {sym/rom_nmos.sym} 360 100 0 0 {name=M2 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 340 100 0 0 {name=l105 lab=WLB}
C {lab_pin.sym} 380 70 0 1 {name=l106 lab=WL}
C {lab_pin.sym} 380 100 0 1 {name=l107 lab=VSS}
