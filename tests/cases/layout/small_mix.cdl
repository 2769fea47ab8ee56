* Small test netlist for the layout generator (written by the project): an inverter,
* a NAND2, one long device and one 2-unit MIM capacitor.  Not a useful circuit.
.SUBCKT small_mix A B Y Z VDD VSS
* inverter Y = !A
MN1 Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=1u L=0.13u
* NAND2 Z = !(Y & B)
MN2 Z Y N1 VSS sg13_lv_nmos W=0.5u L=0.13u
MN3 N1 B VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP2 Z Y VDD VDD sg13_lv_pmos W=0.5u L=0.13u
MP3 Z B VDD VDD sg13_lv_pmos W=0.5u L=0.13u
* long weak pull-down on Z
MN4 Z VDD VSS VSS sg13_lv_nmos W=0.15u L=20u
* two unit caps in parallel between Y and Z
C1 Y Z cap_cmim w=5u l=5u m=2
.ENDS small_mix
