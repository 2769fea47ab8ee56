* Layout generator case: two cap arrays of different signal nets that a narrow row
* width puts in two rows, so that the grounded strip between the rows has no strip
* between arrays to join and needs its own tie stack.
.SUBCKT cap_rows A B Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=1u L=0.13u
MN2 B Y VSS VSS sg13_lv_nmos W=0.3u L=1u
MP2 B Y VDD VDD sg13_lv_pmos W=0.6u L=1u
C1 A VSS cap_cmim w=6u l=6u m=4
C2 B Y cap_cmim w=6u l=6u m=4
.ENDS
