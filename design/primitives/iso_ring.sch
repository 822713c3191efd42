v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iso_ring: sg13_lv_nmos in an isolated p-well, body on the source} -120 -130 0 0 0.3 0.3 {}
T {T ties the NWell ring and nBuLay, VSS the substrate ring.
D1 is the junction of the isolated well, sized as the drawn nBuLay.} -120 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=D}
C {ipin.sym} -20 0 0 0 {name=p2 lab=G}
C {iopin.sym} 20 30 0 0 {name=p3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=S}
C {iopin.sym} 120 -30 0 0 {name=p5 lab=T}
C {iopin.sym} 120 30 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/isolbox.sym} 200 0 0 0 {name=D1
model=isolbox
l=16.46u
w=15.1u
spiceprefix=X
}
C {lab_pin.sym} 200 -60 0 0 {name=p7 sig_type=std_logic lab=S}
C {lab_pin.sym} 200 0 0 0 {name=p8 sig_type=std_logic lab=T}
C {lab_pin.sym} 200 60 0 0 {name=p9 sig_type=std_logic lab=VSS}
