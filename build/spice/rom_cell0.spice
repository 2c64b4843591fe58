.subckt rom_cell0 BL WL VSS
*.iopin BL
*.ipin WL
*.iopin VSS
XM1 BL WL VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.03p as=0.03p pd=0.5u ps=0.5u
.ends
