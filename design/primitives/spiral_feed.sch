v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spiral_feed: DC-feed spiral, octagon on TopMetal2, substrate on GND} -140 -130 0 0 0.3 0.3 {}
T {The kit's symbol writes m=1; the instance format leaves it out,
because inductor2 is the project's own subcircuit.} -140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=L1
w=25.5u
s=2u
d=580.22u
nr_r=1
device=inductor2
spiceprefix=X
format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r"
}
C {iopin.sym} 0 -30 0 0 {name=p1 lab=LA}
C {iopin.sym} 0 30 0 0 {name=p2 lab=LB}
C {gnd.sym} 30 30 0 0 {name=l1 lab=GND}
