* stress reader case, a switch and cascode finger in the form Magic extracts
.subckt flat D G GC VSS
X0 mid__w_1t1 G__label2xt5 VSS__label1xt7 VSS__label1xt8 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p
+ ps=5.38u w=5u l=0.13u pre_layout=0
X1 D__label0xt3 GC__label3xt4 mid__w_1t2 mid__w_1t3 sg13_hv_nmos ad=0.95p pd=5.38u
+ as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
R0 VSS VSS__label1xt7 0.5
R1 VSS VSS__label1xt8 0.5
R2 mid__w_1t1 mid__w_1t2 0.2
R3 mid__w_1t2 mid__w_1t3 0.2
R4 G G__label2xt5 3.1
R5 GC GC__label3xt4 3.1
R6 D D__label0xt3 0.1
C0 VSS mid__w_1t1 1.0e-15
.ends flat
