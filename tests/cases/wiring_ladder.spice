* wiring ladders: D and mid lv side of 0.5 ohm segments, VSS and mid hv side of 2 ohm
.subckt ladder D G GC VSS
RD1 D D.n1 0.5
RD2 D.n1 D.n2 0.5
RD3 D.n2 D.n3 0.5
RD4 D.n3 D.n4 0.5
RS1 VSS VSS.n1 2.0
RS2 VSS.n1 VSS.n2 2.0
RS3 VSS.n2 VSS.n3 2.0
RS4 VSS.n3 VSS.n4 2.0
RM1 mid mid.a1 0.5
RM2 mid.a1 mid.a2 0.5
RM3 mid.a2 mid.a3 0.5
RM4 mid.a3 mid.a4 0.5
RN1 mid mid.b1 2.0
RN2 mid.b1 mid.b2 2.0
RN3 mid.b2 mid.b3 2.0
RN4 mid.b3 mid.b4 2.0
RG1 G G.n1 1.0
RG2 G.n1 G.n2 1.0
RG3 G.n2 G.n3 1.0
RG4 G.n3 G.n4 1.0
RGC1 GC GC.n1 1.0
RGC2 GC.n1 GC.n2 1.0
RGC3 GC.n2 GC.n3 1.0
RGC4 GC.n3 GC.n4 1.0
X1 mid.a1 G.n1 VSS.n1 VSS sg13_lv_nmos w=5u l=0.13u
X2 VSS.n2 G.n2 mid.a2 VSS sg13_lv_nmos w=5u l=0.13u
X3 mid.a3 G.n3 VSS.n3 VSS sg13_lv_nmos w=5u l=0.13u
X4 VSS.n4 G.n4 mid.a4 VSS sg13_lv_nmos w=5u l=0.13u
X5 D.n1 GC.n1 mid.b1 mid sg13_hv_nmos w=5u l=0.45u
X6 mid.b2 GC.n2 D.n2 mid sg13_hv_nmos w=5u l=0.45u
X7 D.n3 GC.n3 mid.b3 mid sg13_hv_nmos w=5u l=0.45u
X8 mid.b4 GC.n4 D.n4 mid sg13_hv_nmos w=5u l=0.45u
XD1 mid D VSS isolbox l=10u w=10u
.ends ladder
