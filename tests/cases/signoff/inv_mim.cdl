* inv_mim: sign-off test cell (inverter + MIM), schematic for LVS
.SUBCKT inv_mim A Y VDD VSS CT CB
MN1 Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=1u L=0.13u
C1 CT CB cap_cmim w=8.1u l=8.1u m=1
.ENDS
