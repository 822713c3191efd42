* ==============================================================================
* stress_pmos_cell.spice   enable inverter and PMOS cascode gate driver
* ==============================================================================
.subckt gate_drive GC EN VDD VSS
*.PININFO GC:O EN:I VDD:B VSS:B
* enable inverter
XM1 enb EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM2 enb EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* cascode gate driver, the PMOS body on VDD above its source
XM3 GC enb top VDD sg13_hv_pmos w=4u l=0.45u
+ ng=2 m=1
XM4 GC enb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
R1 VDD top 100
.ends
.end
