* Random netlist for the layout generator, written by
* tests/cases/layout/make_random.py netlist(seed=4, n_devices=53):
* 23 NMOS, 26 PMOS and 4 cap_cmim device lines.  Not a circuit; every line is the script's output.
.SUBCKT random_4 P1 P2 P3 VDD VSS
MN1 N5 N17 P3 VSS sg13_lv_nmos W=5.99u L=0.37u
MP1 VSS N3 VDD VDD sg13_lv_pmos W=0.365u L=0.36u
MP2 N11 N16 VDD VDD sg13_lv_pmos W=4.16u L=0.165u
MN2 N16 N17 N2 VSS sg13_lv_nmos W=0.465u L=0.15u
MP3 N4 N14 VDD VDD sg13_lv_pmos W=0.455u L=0.44u
MP4 N11 VSS VDD VDD sg13_lv_pmos W=2.275u L=0.15u
MP5 N7 N5 N5 VDD sg13_lv_pmos W=0.215u L=8.44u
MN3 P2 N16 VSS VSS sg13_lv_nmos W=0.265u L=0.495u
MP6 N8 N3 VDD VDD sg13_lv_pmos W=2.35u L=0.3u
MN4 N7 N10 P3 VSS sg13_lv_nmos W=9.84u L=0.38u
MP7 P2 P1 N6 VDD sg13_lv_pmos W=9.5u L=0.43u
MP8 VSS N10 VDD VDD sg13_lv_pmos W=3.13u L=1.155u
MP9 N4 N10 N15 VDD sg13_lv_pmos W=0.925u L=0.485u
MP10 VSS P3 N12 VDD sg13_lv_pmos W=0.91u L=0.485u
C1 N6 N2 cap_cmim w=2.92u l=6.21u m=1
MN5 P3 N14 N7 VSS sg13_lv_nmos W=0.845u L=0.26u
MN6 N10 N7 VSS VSS sg13_lv_nmos W=0.295u L=18.35u
MN7 N13 N14 N11 VSS sg13_lv_nmos W=0.4u L=1.725u
MP11 N3 N15 VDD VDD sg13_lv_pmos W=1.835u L=0.345u
MP12 N2 P1 P1 VDD sg13_lv_pmos W=0.77u L=1.735u
MN8 N9 N14 VSS VSS sg13_lv_nmos W=0.38u L=14.83u
MP13 N15 VDD VDD VDD sg13_lv_pmos W=7.78u L=1.95u
MN9 N10 N14 N17 VSS sg13_lv_nmos W=0.91u L=0.345u
MN10 N9 P3 N17 VSS sg13_lv_nmos W=0.595u L=0.735u
MN11 N3 N3 VSS VSS sg13_lv_nmos W=0.175u L=1.84u
MP14 N17 P3 N1 VDD sg13_lv_pmos W=9.765u L=0.695u
C2 N1 VSS cap_cmim w=7.405u l=9.415u m=6
MN12 N5 N7 N10 VSS sg13_lv_nmos W=5.26u L=0.275u
C3 N8 N15 cap_cmim w=7.125u l=11.705u m=4
MN13 P1 N8 VSS VSS sg13_lv_nmos W=0.84u L=0.485u
MN14 P1 N9 VSS VSS sg13_lv_nmos W=0.235u L=0.35u
MP15 N14 N7 N6 VDD sg13_lv_pmos W=3.675u L=0.28u
MN15 N17 N2 N3 VSS sg13_lv_nmos W=2.4u L=1.875u
MP16 N4 N14 VDD VDD sg13_lv_pmos W=0.555u L=0.3u
MP17 N12 N7 N3 VDD sg13_lv_pmos W=3.83u L=0.505u
MP18 N4 N15 VDD VDD sg13_lv_pmos W=2.235u L=0.37u
MN16 N10 N6 N15 VSS sg13_lv_nmos W=0.645u L=0.145u
MP19 P3 P1 VDD VDD sg13_lv_pmos W=0.925u L=1.09u
MP20 N12 P1 N15 VDD sg13_lv_pmos W=9.995u L=9.77u
MP21 N13 N3 N16 VDD sg13_lv_pmos W=1.91u L=0.39u
MN17 N17 P2 N4 VSS sg13_lv_nmos W=0.76u L=1.365u
MP22 P2 P3 N8 VDD sg13_lv_pmos W=2.345u L=0.355u
MN18 N5 N3 N13 VSS sg13_lv_nmos W=0.24u L=0.215u
MN19 P3 N1 N14 VSS sg13_lv_nmos W=2.595u L=0.14u
MP23 N4 P2 VDD VDD sg13_lv_pmos W=0.59u L=1.26u
MP24 N13 N17 VDD VDD sg13_lv_pmos W=8.225u L=8.115u
MN20 N4 N7 N11 VSS sg13_lv_nmos W=0.705u L=7.65u
MN21 N4 N11 N11 VSS sg13_lv_nmos W=0.8u L=0.385u
MN22 N9 N7 N2 VSS sg13_lv_nmos W=0.36u L=1.04u
MP25 N8 N6 N13 VDD sg13_lv_pmos W=0.875u L=5.405u
MN23 N9 N14 N1 VSS sg13_lv_nmos W=0.875u L=0.885u
C4 P3 N4 cap_cmim w=11.705u l=9.855u m=6
MP26 N7 P2 N3 VDD sg13_lv_pmos W=0.565u L=1.43u
.ENDS random_4
