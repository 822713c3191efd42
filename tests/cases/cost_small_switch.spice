* small stand-in for the extracted classe_switch, one finger group each
.subckt classe_switch D G GC VSS
X0 mid G VSS VSS sg13_lv_nmos w=50u l=0.13u ng=10
X1 D GC mid mid sg13_hv_nmos w=50u l=0.45u ng=10
R0 D D1 0.1
C0 D1 VSS 10f
.ends
