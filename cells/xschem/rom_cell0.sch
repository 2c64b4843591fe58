v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_cell0.sch  ROM 0-cell, drain on the bit line} 0 -300 0 0 0.4 0.4 {}
T {M1 0.15/0.2 um: 64 uA at tt, 34 uA at ss 105 C, within 15..75 uA} 0 -260 0 0 0.2 0.2 {}
T {Drain: own 0.30 um contact pad as drawn; source: half of the strip shared with the next row} 0 -240 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=BL}
C {ipin.sym} -200 20 0 0 {name=p2 lab=WL}
C {iopin.sym} -200 40 0 0 {name=p3 lab=VSS}
C {sym/rom_nmos.sym} 200 100 0 0 {name=M1 w=0.15u l=0.2u ng=1 ad=0.1005p as=0.077p pd=1.34u ps=0.51u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l100 lab=BL}
C {lab_pin.sym} 180 100 0 0 {name=l101 lab=WL}
C {lab_pin.sym} 220 130 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l103 lab=VSS}
