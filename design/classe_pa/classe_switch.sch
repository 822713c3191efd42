v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {classe_switch: lv switch under its hv cascode, hv body on the mid node} -120 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M2
l=0.45u
w=1500u
ng=300
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M1
l=0.13u
w=1500u
ng=300
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} 20 -130 0 0 {name=p1 lab=D}
C {ipin.sym} -20 40 0 0 {name=p2 lab=G}
C {ipin.sym} -20 -100 0 0 {name=p3 lab=GC}
C {iopin.sym} 20 70 0 0 {name=p4 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=p5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -100 0 1 {name=p6 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 10 0 1 {name=p7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 40 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/isolbox.sym} 160 -100 0 0 {name=D1
model=isolbox
l=58.7u
w=41.9u
spiceprefix=X
}
C {lab_pin.sym} 160 -160 0 0 {name=p9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 160 -100 0 0 {name=p10 sig_type=std_logic lab=D}
C {lab_pin.sym} 160 -40 0 0 {name=p11 sig_type=std_logic lab=VSS}
