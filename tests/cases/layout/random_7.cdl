* Random netlist for the layout generator, written by
* tests/cases/layout/make_random.py netlist(seed=7, n_devices=66):
* 37 NMOS, 26 PMOS and 3 cap_cmim device lines.  Not a circuit; every line is the script's output.
.SUBCKT random_7 P1 P2 P3 P4 VDD VSS
MN1 P1 VSS N2 VSS sg13_lv_nmos W=0.83u L=0.49u
MN2 N18 P2 N13 VSS sg13_lv_nmos W=1.135u L=0.485u
MP1 N9 N9 VDD VDD sg13_lv_pmos W=0.235u L=11.02u
MN3 VDD N7 P4 VSS sg13_lv_nmos W=0.275u L=14.565u
MN4 N18 VSS N16 VSS sg13_lv_nmos W=0.59u L=1.71u
C1 P4 VSS cap_cmim w=7.495u l=7.27u m=4
MP2 N20 P3 VDD VDD sg13_lv_pmos W=0.355u L=0.26u
MN5 P1 N13 VSS VSS sg13_lv_nmos W=1.76u L=19.68u
MP3 N5 N5 N2 VDD sg13_lv_pmos W=0.79u L=0.27u
MN6 N10 N22 N3 VSS sg13_lv_nmos W=1.58u L=0.445u
MN7 N5 P1 N22 VSS sg13_lv_nmos W=0.92u L=11.155u
MN8 P4 N20 N8 VSS sg13_lv_nmos W=0.4u L=0.435u
MN9 N8 N16 N12 VSS sg13_lv_nmos W=1.215u L=0.805u
MP4 N2 N22 N3 VDD sg13_lv_pmos W=0.96u L=0.38u
MP5 N1 N20 N20 VDD sg13_lv_pmos W=0.905u L=18.515u
MN10 N8 N16 N12 VSS sg13_lv_nmos W=0.85u L=0.135u
MN11 N1 N20 N13 VSS sg13_lv_nmos W=0.395u L=1.04u
MN12 N21 VSS VSS VSS sg13_lv_nmos W=1.66u L=0.21u
MP6 N15 N20 VDD VDD sg13_lv_pmos W=2.32u L=0.45u
MN13 N22 N1 P1 VSS sg13_lv_nmos W=0.155u L=0.88u
MN14 N8 N12 P4 VSS sg13_lv_nmos W=2.355u L=0.77u
MP7 N21 P2 VDD VDD sg13_lv_pmos W=0.725u L=0.66u
C2 N11 VDD cap_cmim w=7.675u l=8.705u m=5
MN15 N13 N5 N14 VSS sg13_lv_nmos W=8.355u L=7.315u
MN16 N10 N3 N1 VSS sg13_lv_nmos W=0.24u L=1.595u
MP8 N21 N18 VDD VDD sg13_lv_pmos W=0.97u L=0.865u
MN17 P4 N1 N4 VSS sg13_lv_nmos W=0.77u L=0.27u
MN18 N3 N10 N9 VSS sg13_lv_nmos W=0.265u L=0.545u
MN19 VDD N11 VSS VSS sg13_lv_nmos W=0.945u L=0.17u
MN20 P3 N22 VSS VSS sg13_lv_nmos W=0.2u L=5.715u
MN21 N5 N1 N18 VSS sg13_lv_nmos W=0.835u L=13.685u
MP9 N19 N7 VDD VDD sg13_lv_pmos W=0.24u L=0.14u
MN22 N4 N22 VSS VSS sg13_lv_nmos W=0.305u L=0.345u
MN23 P2 N10 N5 VSS sg13_lv_nmos W=0.455u L=5.305u
MP10 N6 N2 VDD VDD sg13_lv_pmos W=0.41u L=0.45u
MN24 VDD N5 VSS VSS sg13_lv_nmos W=0.165u L=0.45u
MN25 P4 N3 N4 VSS sg13_lv_nmos W=2.66u L=0.445u
MP11 N4 N9 N6 VDD sg13_lv_pmos W=0.96u L=0.35u
C3 P2 P1 cap_cmim w=3.22u l=8.9u m=6
MP12 N9 N10 VDD VDD sg13_lv_pmos W=9.865u L=14.26u
MN26 N5 N6 VSS VSS sg13_lv_nmos W=0.485u L=0.34u
MN27 N6 N14 VSS VSS sg13_lv_nmos W=0.38u L=0.37u
MP13 N22 N5 N3 VDD sg13_lv_pmos W=0.485u L=0.865u
MN28 N17 P2 VSS VSS sg13_lv_nmos W=0.895u L=19.47u
MN29 N9 N18 N22 VSS sg13_lv_nmos W=2.84u L=5.06u
MP14 N20 N16 P2 VDD sg13_lv_pmos W=9.42u L=0.45u
MN30 P1 N13 N15 VSS sg13_lv_nmos W=2.495u L=1.085u
MP15 P4 P2 VDD VDD sg13_lv_pmos W=0.725u L=0.545u
MP16 N11 N18 VDD VDD sg13_lv_pmos W=2.915u L=12.96u
MP17 N5 N13 VDD VDD sg13_lv_pmos W=1.675u L=0.26u
MN31 P3 N17 N12 VSS sg13_lv_nmos W=0.515u L=1.005u
MP18 N19 N1 VDD VDD sg13_lv_pmos W=0.875u L=0.435u
MP19 N19 N5 P4 VDD sg13_lv_pmos W=0.81u L=0.425u
MN32 P3 P4 N14 VSS sg13_lv_nmos W=3.175u L=0.175u
MP20 N3 N11 N9 VDD sg13_lv_pmos W=0.265u L=0.465u
MN33 N13 N8 VSS VSS sg13_lv_nmos W=0.29u L=1.09u
MP21 N12 N12 VDD VDD sg13_lv_pmos W=2.035u L=0.22u
MN34 P1 N9 VSS VSS sg13_lv_nmos W=0.58u L=0.805u
MN35 N8 P4 N20 VSS sg13_lv_nmos W=0.645u L=14.065u
MP22 P3 P1 P2 VDD sg13_lv_pmos W=1.73u L=0.88u
MN36 N21 N5 VSS VSS sg13_lv_nmos W=0.695u L=18.625u
MP23 N21 N9 N14 VDD sg13_lv_pmos W=0.675u L=0.215u
MN37 N12 N6 N14 VSS sg13_lv_nmos W=0.51u L=0.295u
MP24 N9 N4 VDD VDD sg13_lv_pmos W=0.97u L=0.26u
MP25 N8 N22 N4 VDD sg13_lv_pmos W=7.605u L=0.48u
MP26 N7 P3 VDD VDD sg13_lv_pmos W=0.48u L=1.015u
.ENDS random_7
