* Random netlist for the layout generator, written by
* tests/cases/layout/make_random.py netlist(seed=2, n_devices=44):
* 18 NMOS, 24 PMOS and 2 cap_cmim device lines.  Not a circuit; every line is the script's output.
.SUBCKT random_2 P1 P2 VDD VSS
MN1 N1 P1 N2 VSS sg13_lv_nmos W=5.505u L=0.65u
MN2 N6 P2 VSS VSS sg13_lv_nmos W=1.21u L=0.17u
MP1 N2 VDD P1 VDD sg13_lv_pmos W=1.4u L=1.835u
MP2 P1 N11 N6 VDD sg13_lv_pmos W=0.935u L=0.785u
MP3 P2 N14 VDD VDD sg13_lv_pmos W=7.11u L=16.445u
C1 N3 N2 cap_cmim w=3.455u l=9.265u m=6
MP4 N3 N2 VDD VDD sg13_lv_pmos W=0.65u L=0.335u
MP5 N12 N9 VDD VDD sg13_lv_pmos W=2.79u L=0.855u
C2 P2 VSS cap_cmim w=3.845u l=4.15u m=2
MN3 N3 N6 P2 VSS sg13_lv_nmos W=1.185u L=0.275u
MN4 P1 N10 VSS VSS sg13_lv_nmos W=0.64u L=0.2u
MN5 N4 N1 VSS VSS sg13_lv_nmos W=1.265u L=0.46u
MN6 N5 N13 VSS VSS sg13_lv_nmos W=2.945u L=16.925u
MP6 N14 N12 P2 VDD sg13_lv_pmos W=0.38u L=15.58u
MP7 N2 N10 VDD VDD sg13_lv_pmos W=1.74u L=1.45u
MP8 P1 N12 VDD VDD sg13_lv_pmos W=1.15u L=0.44u
MP9 VSS N1 VDD VDD sg13_lv_pmos W=0.245u L=0.44u
MP10 N10 N10 VDD VDD sg13_lv_pmos W=0.305u L=0.205u
MP11 P1 N9 N5 VDD sg13_lv_pmos W=2.2u L=1.77u
MP12 N14 N13 VDD VDD sg13_lv_pmos W=0.76u L=1.57u
MN7 N7 N8 VSS VSS sg13_lv_nmos W=0.255u L=1.97u
MP13 N12 N10 VDD VDD sg13_lv_pmos W=3.88u L=15.95u
MN8 N6 P2 VSS VSS sg13_lv_nmos W=2.74u L=0.24u
MN9 N12 N2 VSS VSS sg13_lv_nmos W=0.81u L=0.455u
MN10 N4 N4 N6 VSS sg13_lv_nmos W=2.465u L=1.69u
MN11 N1 P1 N11 VSS sg13_lv_nmos W=0.215u L=0.385u
MP14 N7 N12 N14 VDD sg13_lv_pmos W=0.99u L=0.27u
MP15 P1 N5 VDD VDD sg13_lv_pmos W=0.82u L=1.69u
MN12 N11 N2 VSS VSS sg13_lv_nmos W=4.025u L=0.485u
MP16 N5 N5 VDD VDD sg13_lv_pmos W=0.93u L=0.405u
MN13 N12 N4 N5 VSS sg13_lv_nmos W=0.15u L=12.915u
MP17 N13 N1 N14 VDD sg13_lv_pmos W=0.49u L=11.425u
MP18 N4 VDD VDD VDD sg13_lv_pmos W=2.035u L=0.215u
MN14 N1 VDD N13 VSS sg13_lv_nmos W=0.86u L=0.13u
MP19 N3 N11 N5 VDD sg13_lv_pmos W=0.32u L=0.47u
MP20 N8 N8 VDD VDD sg13_lv_pmos W=0.545u L=1.505u
MN15 P2 N1 N5 VSS sg13_lv_nmos W=1.38u L=0.725u
MP21 P1 N6 N6 VDD sg13_lv_pmos W=4.145u L=1.47u
MN16 N13 N5 VSS VSS sg13_lv_nmos W=0.785u L=0.315u
MN17 N2 N3 N13 VSS sg13_lv_nmos W=6.34u L=0.28u
MP22 N3 N10 VDD VDD sg13_lv_pmos W=0.85u L=1.52u
MN18 N9 N9 VSS VSS sg13_lv_nmos W=2.92u L=1.245u
MP23 N4 N1 VDD VDD sg13_lv_pmos W=0.6u L=0.185u
MP24 P1 N4 VDD VDD sg13_lv_pmos W=0.36u L=0.405u
.ENDS random_2
