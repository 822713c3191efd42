* stress reader case, a cell that holds no MOS
.subckt passive A B
R1 A mid 1k
XC1 mid B cap_cmim w=10u l=10u
.ends
