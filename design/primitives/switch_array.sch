v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch_array: sg13_lv_nmos finger array, body on the source} -120 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=600u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=D}
C {ipin.sym} -20 0 0 0 {name=p2 lab=G}
C {iopin.sym} 20 30 0 0 {name=p3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=S}
