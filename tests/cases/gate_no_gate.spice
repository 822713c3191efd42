* gate ladder whose devices have their gates elsewhere
.subckt ladder D G B VSS
RG1 G G__n1 0.5
XG1 D B__n1 VSS VSS sg13_lv_nmos w=5u l=0.13u
RG2 G__n1 G__n2 0.5
XG2 D B__n2 VSS VSS sg13_lv_nmos w=5u l=0.13u
RG3 G__n2 G__n3 0.5
XG3 D B__n3 VSS VSS sg13_lv_nmos w=5u l=0.13u
RG4 G__n3 G__n4 0.5
XG4 D B__n4 VSS VSS sg13_lv_nmos w=5u l=0.13u
.ends ladder
