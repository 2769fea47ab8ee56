* Random netlist for the layout generator, written by
* tests/cases/layout/make_random.py netlist(seed=3, n_devices=48):
* 18 NMOS, 24 PMOS and 6 cap_cmim device lines.  Not a circuit; every line is the script's output.
.SUBCKT random_3 P1 P2 P3 VDD VSS
MP1 N11 N15 VDD VDD sg13_lv_pmos W=0.485u L=0.155u
MP2 N10 N8 VDD VDD sg13_lv_pmos W=0.815u L=0.485u
MN1 N5 N14 VSS VSS sg13_lv_nmos W=7.475u L=12.67u
MN2 N16 N8 VSS VSS sg13_lv_nmos W=0.63u L=0.84u
MN3 N6 N8 N9 VSS sg13_lv_nmos W=1.055u L=0.55u
MP3 N9 N6 N7 VDD sg13_lv_pmos W=0.385u L=0.365u
MP4 P1 N6 VDD VDD sg13_lv_pmos W=10u L=1.29u
MP5 N11 N6 VDD VDD sg13_lv_pmos W=1.245u L=0.335u
C1 N8 N5 cap_cmim w=6.985u l=10.79u m=2
MP6 N1 N4 N12 VDD sg13_lv_pmos W=0.39u L=0.495u
MP7 P3 N6 VDD VDD sg13_lv_pmos W=1.88u L=1.575u
MP8 N12 N6 N11 VDD sg13_lv_pmos W=0.675u L=0.13u
MP9 N5 N14 VDD VDD sg13_lv_pmos W=0.73u L=1.825u
MP10 P3 N15 VDD VDD sg13_lv_pmos W=5.935u L=0.285u
MN4 N11 VDD N14 VSS sg13_lv_nmos W=1.03u L=0.205u
MP11 VSS N7 VDD VDD sg13_lv_pmos W=0.215u L=14.535u
C2 N1 VDD cap_cmim w=5.085u l=11.32u m=5
MP12 N15 P2 VDD VDD sg13_lv_pmos W=4.22u L=0.305u
MN5 N11 N2 P1 VSS sg13_lv_nmos W=0.495u L=0.465u
MN6 N3 P2 P1 VSS sg13_lv_nmos W=0.21u L=0.15u
C3 P3 N14 cap_cmim w=5.73u l=4.105u m=3
C4 P3 N11 cap_cmim w=8.505u l=5.61u m=3
MP13 P1 N8 VDD VDD sg13_lv_pmos W=1.97u L=1.95u
MN7 P2 N9 N15 VSS sg13_lv_nmos W=2.1u L=0.445u
MP14 N12 N8 VDD VDD sg13_lv_pmos W=0.425u L=0.175u
MP15 N8 N5 VDD VDD sg13_lv_pmos W=0.865u L=1.17u
MP16 N1 N1 N14 VDD sg13_lv_pmos W=2.44u L=0.13u
MP17 N2 N5 P2 VDD sg13_lv_pmos W=1.96u L=0.145u
MN8 N13 N1 VSS VSS sg13_lv_nmos W=1.725u L=0.725u
MP18 N5 VSS N14 VDD sg13_lv_pmos W=0.275u L=3.25u
C5 N15 VDD cap_cmim w=8.275u l=4.345u m=1
MP19 N10 N3 N12 VDD sg13_lv_pmos W=0.915u L=0.35u
MN9 N11 P3 VSS VSS sg13_lv_nmos W=1.41u L=0.49u
MP20 N3 N14 N2 VDD sg13_lv_pmos W=0.785u L=1.82u
MN10 N5 N16 N3 VSS sg13_lv_nmos W=0.805u L=0.275u
MN11 N12 N15 N7 VSS sg13_lv_nmos W=2.495u L=1.18u
MP21 N10 N7 VDD VDD sg13_lv_pmos W=0.875u L=0.335u
MN12 N4 N2 VSS VSS sg13_lv_nmos W=0.985u L=1.73u
MN13 P2 P3 N10 VSS sg13_lv_nmos W=0.44u L=15.275u
MN14 N4 P2 N6 VSS sg13_lv_nmos W=1.35u L=0.15u
MN15 P1 N6 VSS VSS sg13_lv_nmos W=0.255u L=0.295u
MN16 N8 P3 VSS VSS sg13_lv_nmos W=0.575u L=0.37u
MP22 N16 N4 N13 VDD sg13_lv_pmos W=0.5u L=0.405u
C6 N1 N15 cap_cmim w=11.805u l=5.065u m=1
MP23 N7 N9 N9 VDD sg13_lv_pmos W=2.715u L=1.175u
MP24 N13 N8 N15 VDD sg13_lv_pmos W=0.225u L=1.945u
MN17 N12 N2 VSS VSS sg13_lv_nmos W=0.865u L=0.34u
MN18 N8 N11 N3 VSS sg13_lv_nmos W=2.805u L=0.245u
.ENDS random_3
