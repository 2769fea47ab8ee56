* Random netlist for the layout generator, written by
* tests/cases/layout/make_random.py netlist(seed=8, n_devices=71):
* 34 NMOS, 33 PMOS and 4 cap_cmim device lines.  Not a circuit; every line is the script's output.
.SUBCKT random_8 P1 P2 P3 VDD VSS
MN1 N8 N22 N16 VSS sg13_lv_nmos W=7.52u L=0.255u
MN2 N1 N13 N23 VSS sg13_lv_nmos W=0.725u L=1.625u
MP1 N9 P3 N13 VDD sg13_lv_pmos W=0.215u L=0.415u
MP2 P1 N4 N20 VDD sg13_lv_pmos W=2.105u L=0.45u
MN3 N14 N16 VSS VSS sg13_lv_nmos W=0.815u L=0.515u
MP3 N10 N7 N21 VDD sg13_lv_pmos W=0.525u L=0.395u
MP4 N14 N9 N21 VDD sg13_lv_pmos W=0.605u L=1.255u
MN4 N16 N1 VSS VSS sg13_lv_nmos W=1.795u L=0.38u
MP5 N19 N19 N20 VDD sg13_lv_pmos W=1.925u L=1u
MN5 N1 N14 P3 VSS sg13_lv_nmos W=0.495u L=17.975u
MN6 P3 N6 N6 VSS sg13_lv_nmos W=0.955u L=0.36u
MN7 N5 N5 N21 VSS sg13_lv_nmos W=2.525u L=0.255u
MP6 P3 N22 VDD VDD sg13_lv_pmos W=2.995u L=1.59u
MP7 N20 N23 P1 VDD sg13_lv_pmos W=0.27u L=0.31u
MN8 N18 P3 VSS VSS sg13_lv_nmos W=0.195u L=0.71u
MP8 N22 N18 P3 VDD sg13_lv_pmos W=0.555u L=0.355u
MP9 N18 P3 N1 VDD sg13_lv_pmos W=0.35u L=0.375u
MP10 P3 N21 N1 VDD sg13_lv_pmos W=0.375u L=0.255u
MP11 N3 P2 VDD VDD sg13_lv_pmos W=2.43u L=1.255u
MP12 P3 N21 N1 VDD sg13_lv_pmos W=4.355u L=0.265u
MN9 N20 N3 VSS VSS sg13_lv_nmos W=8.995u L=1.235u
MP13 N20 N11 N21 VDD sg13_lv_pmos W=2.815u L=0.36u
MP14 N14 N22 N7 VDD sg13_lv_pmos W=1.705u L=0.45u
MP15 N14 N14 VDD VDD sg13_lv_pmos W=0.32u L=1.715u
MP16 N14 N10 VDD VDD sg13_lv_pmos W=6.55u L=0.145u
MN10 N4 N2 P1 VSS sg13_lv_nmos W=0.31u L=1.585u
MP17 N15 N16 N1 VDD sg13_lv_pmos W=0.915u L=1.44u
MN11 N1 N9 VSS VSS sg13_lv_nmos W=0.365u L=1.72u
C1 N9 N10 cap_cmim w=10.21u l=10.77u m=4
MN12 N20 N18 N21 VSS sg13_lv_nmos W=2.665u L=0.15u
MN13 N15 N14 VSS VSS sg13_lv_nmos W=0.325u L=0.555u
C2 N23 N7 cap_cmim w=8.48u l=9.505u m=3
MN14 N12 N7 VSS VSS sg13_lv_nmos W=1.225u L=0.41u
MP18 N18 N16 N1 VDD sg13_lv_pmos W=1.925u L=0.375u
MN15 N15 N14 N3 VSS sg13_lv_nmos W=1.225u L=0.325u
MN16 N23 N18 VSS VSS sg13_lv_nmos W=0.295u L=0.41u
MP19 VSS N4 VDD VDD sg13_lv_pmos W=0.17u L=1.97u
MP20 N8 N7 VDD VDD sg13_lv_pmos W=0.265u L=0.13u
MP21 N13 N19 VDD VDD sg13_lv_pmos W=7.315u L=10.705u
MN17 N23 P3 VSS VSS sg13_lv_nmos W=1.885u L=10.93u
MP22 P1 N6 VDD VDD sg13_lv_pmos W=0.77u L=0.23u
MN18 N15 N10 N7 VSS sg13_lv_nmos W=0.175u L=0.26u
MP23 N23 N20 N4 VDD sg13_lv_pmos W=2.995u L=5.19u
MP24 N11 N8 VDD VDD sg13_lv_pmos W=0.795u L=1.905u
MN19 N18 N12 N9 VSS sg13_lv_nmos W=0.27u L=0.345u
MP25 N20 N3 N5 VDD sg13_lv_pmos W=1.51u L=0.21u
MN20 N16 N6 VSS VSS sg13_lv_nmos W=0.45u L=1.515u
MN21 P2 N8 VSS VSS sg13_lv_nmos W=1u L=10.42u
MN22 N4 N13 VSS VSS sg13_lv_nmos W=0.165u L=14.435u
C3 N20 N9 cap_cmim w=9.72u l=7.455u m=5
MN23 N6 N3 VSS VSS sg13_lv_nmos W=0.185u L=0.175u
MN24 N13 VDD VSS VSS sg13_lv_nmos W=2.255u L=1.2u
MP26 N5 P2 N12 VDD sg13_lv_pmos W=8.535u L=18.04u
MP27 N12 N14 N18 VDD sg13_lv_pmos W=0.35u L=13.745u
MP28 N22 N14 N3 VDD sg13_lv_pmos W=0.845u L=14.78u
C4 N1 N4 cap_cmim w=5.55u l=4.13u m=6
MN25 N10 N9 VSS VSS sg13_lv_nmos W=1.7u L=0.285u
MN26 N21 N20 N13 VSS sg13_lv_nmos W=7.88u L=0.17u
MN27 N15 N7 VSS VSS sg13_lv_nmos W=0.385u L=1.325u
MN28 N10 N20 VSS VSS sg13_lv_nmos W=0.595u L=0.465u
MP29 N21 N16 VDD VDD sg13_lv_pmos W=0.57u L=4.155u
MN29 N20 N13 VSS VSS sg13_lv_nmos W=1.07u L=0.375u
MN30 N1 N8 N20 VSS sg13_lv_nmos W=2.2u L=14.98u
MN31 N12 N2 N21 VSS sg13_lv_nmos W=0.925u L=0.88u
MN32 N9 N14 VSS VSS sg13_lv_nmos W=0.36u L=0.485u
MP30 N11 N11 N7 VDD sg13_lv_pmos W=9.06u L=0.225u
MN33 N7 N22 VSS VSS sg13_lv_nmos W=8.565u L=0.41u
MN34 N11 P3 VSS VSS sg13_lv_nmos W=0.445u L=0.155u
MP31 N18 P1 P1 VDD sg13_lv_pmos W=0.69u L=0.295u
MP32 N3 N20 VDD VDD sg13_lv_pmos W=2.395u L=0.16u
MP33 N6 P2 N1 VDD sg13_lv_pmos W=1.925u L=1.405u
.ENDS random_8
