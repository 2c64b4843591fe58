v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_cell1.sch  ROM 1-cell, drain on an island} 0 -300 0 0 0.4 0.4 {}
T {Same device as rom_cell0 so both codes load the word line alike} 0 -260 0 0 0.2 0.2 {}
T {C1: Metal1/Metal2 island and Via1 stack under the bit line} 0 -240 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=BL}
C {ipin.sym} -200 20 0 0 {name=p2 lab=WL}
C {iopin.sym} -200 40 0 0 {name=p3 lab=VSS}
C {sym/rom_nmos.sym} 200 100 0 0 {name=M1 w=0.15u l=0.2u ng=1 ad=0.1005p as=0.077p pd=1.34u ps=0.51u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l100 lab=ISL}
C {lab_pin.sym} 180 100 0 0 {name=l101 lab=WL}
C {lab_pin.sym} 220 130 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 100 0 0 {name=C1 model=cparasitic C=0.08f spiceprefix=X}
C {lab_pin.sym} 360 70 0 0 {name=l104 lab=ISL}
C {lab_pin.sym} 360 130 0 0 {name=l105 lab=BL}
