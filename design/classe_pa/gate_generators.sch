v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_generators: cascode gate generators, enable network and enable-path filter} -120 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=ven}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M18
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=ven}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=s}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M19
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=ebb}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R1
w=2.0e-6
l=15.161e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 sig_type=std_logic lab=ven}
C {lab_pin.sym} 1300 30 0 0 {name=l22 sig_type=std_logic lab=GM}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1
model=cap_cmim
w=89.945e-6
l=89.945e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 190 0 0 {name=l23 sig_type=std_logic lab=GM}
C {lab_pin.sym} 0 250 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 220 0 0 {name=M4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 190 0 1 {name=l25 sig_type=std_logic lab=GM}
C {lab_pin.sym} 240 220 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 250 0 1 {name=l27 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=M13
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 190 0 1 {name=l29 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 220 0 0 {name=l30 sig_type=std_logic lab=ebb}
C {lab_pin.sym} 540 250 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 220 0 0 {name=C2
model=cap_cmim
w=18.205e-6
l=18.205e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 780 190 0 0 {name=l33 sig_type=std_logic lab=G}
C {lab_pin.sym} 780 250 0 0 {name=l34 sig_type=std_logic lab=x1}
C {sg13g2_pr/schottky_nbl1.sym} 1040 220 0 0 {name=D1
model=schottky_nbl1
Nx=8
Ny=1
spiceprefix=X
}
C {lab_pin.sym} 1040 250 0 0 {name=l35 sig_type=std_logic lab=ven}
C {lab_pin.sym} 1040 190 0 0 {name=l36 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1050 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/schottky_nbl1.sym} 1300 220 0 0 {name=D2
model=schottky_nbl1
Nx=8
Ny=1
spiceprefix=X
}
C {lab_pin.sym} 1300 250 0 0 {name=l38 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1300 190 0 0 {name=l39 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1310 230 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C4
model=cap_cmim
w=14.09e-6
l=14.09e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 410 0 0 {name=l41 sig_type=std_logic lab=y1}
C {lab_pin.sym} 0 470 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 260 440 0 0 {name=C5
model=cap_cmim
w=18.205e-6
l=18.205e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 410 0 0 {name=l43 sig_type=std_logic lab=x1}
C {lab_pin.sym} 260 470 0 0 {name=l44 sig_type=std_logic lab=x2}
C {sg13g2_pr/schottky_nbl1.sym} 520 440 0 0 {name=D5
model=schottky_nbl1
Nx=8
Ny=1
spiceprefix=X
}
C {lab_pin.sym} 520 470 0 0 {name=l45 sig_type=std_logic lab=y1}
C {lab_pin.sym} 520 410 0 0 {name=l46 sig_type=std_logic lab=x2}
C {lab_pin.sym} 530 450 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/schottky_nbl1.sym} 780 440 0 0 {name=D6
model=schottky_nbl1
Nx=8
Ny=1
spiceprefix=X
}
C {lab_pin.sym} 780 470 0 0 {name=l48 sig_type=std_logic lab=x2}
C {lab_pin.sym} 780 410 0 0 {name=l49 sig_type=std_logic lab=GC}
C {lab_pin.sym} 790 450 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1040 440 0 0 {name=C3
model=cap_cmim
w=26.605e-6
l=26.605e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1040 410 0 0 {name=l51 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1040 470 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/schottky_nbl1.sym} 1300 440 0 0 {name=D3
model=schottky_nbl1
Nx=1
Ny=1
spiceprefix=X
}
C {lab_pin.sym} 1300 470 0 0 {name=l53 sig_type=std_logic lab=ven}
C {lab_pin.sym} 1300 410 0 0 {name=l54 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1310 450 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=M5
l=1.0u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l56 sig_type=std_logic lab=GC}
C {lab_pin.sym} -20 660 0 0 {name=l57 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 690 0 1 {name=l58 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 660 0 1 {name=l59 sig_type=std_logic lab=GC}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 660 0 0 {name=M6
l=1.0u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 630 0 1 {name=l60 sig_type=std_logic lab=n1}
C {lab_pin.sym} 240 660 0 0 {name=l61 sig_type=std_logic lab=n2}
C {lab_pin.sym} 280 690 0 1 {name=l62 sig_type=std_logic lab=n2}
C {lab_pin.sym} 280 660 0 1 {name=l63 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=M7
l=1.0u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 630 0 1 {name=l64 sig_type=std_logic lab=n2}
C {lab_pin.sym} 500 660 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 690 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 660 0 1 {name=l67 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 780 660 0 0 {name=R2
w=0.5e-6
l=972.804e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 630 0 0 {name=l68 sig_type=std_logic lab=GC}
C {lab_pin.sym} 780 690 0 0 {name=l69 sig_type=std_logic lab=p}
C {sg13g2_pr/schottky_nbl1.sym} 1040 660 0 0 {name=D4
model=schottky_nbl1
Nx=8
Ny=1
spiceprefix=X
}
C {lab_pin.sym} 1040 690 0 0 {name=l70 sig_type=std_logic lab=p}
C {lab_pin.sym} 1040 630 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1050 670 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 660 0 0 {name=M8
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 630 0 1 {name=l73 sig_type=std_logic lab=p}
C {lab_pin.sym} 1280 660 0 0 {name=l74 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 690 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 660 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M9
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 850 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l78 sig_type=std_logic lab=GM}
C {lab_pin.sym} 20 910 0 1 {name=l79 sig_type=std_logic lab=gmb}
C {lab_pin.sym} 20 880 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=M10
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 850 0 1 {name=l81 sig_type=std_logic lab=gmb}
C {lab_pin.sym} 240 880 0 0 {name=l82 sig_type=std_logic lab=GM}
C {lab_pin.sym} 280 910 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 880 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=M11
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 850 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 880 0 0 {name=l86 sig_type=std_logic lab=gmb}
C {lab_pin.sym} 540 910 0 1 {name=l87 sig_type=std_logic lab=r}
C {lab_pin.sym} 540 880 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=M14
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 850 0 1 {name=l89 sig_type=std_logic lab=r}
C {lab_pin.sym} 760 880 0 0 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 910 0 1 {name=l91 sig_type=std_logic lab=gok}
C {lab_pin.sym} 800 880 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 850 0 1 {name=l93 sig_type=std_logic lab=gok}
C {lab_pin.sym} 1020 880 0 0 {name=l94 sig_type=std_logic lab=gmb}
C {lab_pin.sym} 1060 910 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 880 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 850 0 1 {name=l97 sig_type=std_logic lab=gok}
C {lab_pin.sym} 1280 880 0 0 {name=l98 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 910 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 880 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RFLT
w=1.0e-6
l=154.498e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1070 0 0 {name=l101 sig_type=std_logic lab=gok}
C {lab_pin.sym} 0 1130 0 0 {name=l102 sig_type=std_logic lab=EBIAS}
C {sg13g2_pr/cap_cmim.sym} 260 1100 0 0 {name=CFLT
model=cap_cmim
w=25.765e-6
l=25.765e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 1070 0 0 {name=l103 sig_type=std_logic lab=EBIAS}
C {lab_pin.sym} 260 1130 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=M16
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1070 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1100 0 0 {name=l106 sig_type=std_logic lab=EBIAS}
C {lab_pin.sym} 540 1130 0 1 {name=l107 sig_type=std_logic lab=ebb}
C {lab_pin.sym} 540 1100 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=M17
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1070 0 1 {name=l109 sig_type=std_logic lab=ebb}
C {lab_pin.sym} 760 1100 0 0 {name=l110 sig_type=std_logic lab=EBIAS}
C {lab_pin.sym} 800 1130 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1100 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {ipin.sym} -200 40 0 0 {name=p2 lab=EN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=G}
C {opin.sym} -200 120 0 0 {name=p4 lab=GC}
C {opin.sym} -200 160 0 0 {name=p5 lab=GM}
C {opin.sym} -200 200 0 0 {name=p6 lab=EBIAS}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
