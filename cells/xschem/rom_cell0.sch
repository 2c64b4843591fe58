v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_cell0.sch  ROM 0-cell, drain on bit line} 0 -200 0 0 0.3 0.3 {}
T {Narrow long channel: 64 uA at tt, 34 uA at ss hot} 0 -160 0 0 0.2 0.2 {}
T {Drain: half of a contact shared with the next row} 0 -140 0 0 0.2 0.2 {}
C {sym/rom_nmos.sym} 100 0 0 0 {name=M1 w=0.15u l=0.2u ng=1 ad=0.03p as=0.03p pd=0.5u ps=0.5u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=p1 lab=BL}
C {lab_pin.sym} 80 0 0 0 {name=p2 lab=WL}
C {lab_pin.sym} 120 30 0 1 {name=p3 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=p4 lab=VSS}
C {iopin.sym} -100 -60 0 0 {name=p5 lab=BL}
C {ipin.sym} -100 -40 0 0 {name=p6 lab=WL}
C {iopin.sym} -100 -20 0 0 {name=p7 lab=VSS}
