* gate ladders: G of four 0.5 ohm segments, then GC of four 2 ohm segments
.subckt ladder D G GC VSS
RG1 G G__n1 0.5
XG1 D G__n1 VSS VSS sg13_lv_nmos w=5u l=0.13u
RG2 G__n1 G__n2 0.5
XG2 D G__n2 VSS VSS sg13_lv_nmos w=5u l=0.13u
RG3 G__n2 G__n3 0.5
XG3 D G__n3 VSS VSS sg13_lv_nmos w=5u l=0.13u
RG4 G__n3 G__n4 0.5
XG4 D G__n4 VSS VSS sg13_lv_nmos w=5u l=0.13u
RGC1 GC GC__n1 2.0
XGC1 D GC__n1 VSS VSS sg13_hv_nmos w=5u l=0.45u
RGC2 GC__n1 GC__n2 2.0
XGC2 D GC__n2 VSS VSS sg13_hv_nmos w=5u l=0.45u
RGC3 GC__n2 GC__n3 2.0
XGC3 D GC__n3 VSS VSS sg13_hv_nmos w=5u l=0.45u
RGC4 GC__n3 GC__n4 2.0
XGC4 D GC__n4 VSS VSS sg13_hv_nmos w=5u l=0.45u
.ends ladder
