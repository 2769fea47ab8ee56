* Random netlist for the layout generator, written by
* tests/cases/layout/make_random.py netlist(seed=5, n_devices=57):
* 32 NMOS, 21 PMOS and 4 cap_cmim device lines.  Not a circuit; every line is the script's output.
.SUBCKT random_5 P1 P2 P3 P4 P5 P6 VDD VSS
MN1 N10 P3 N18 VSS sg13_lv_nmos W=0.21u L=0.47u
MP1 N3 P2 VDD VDD sg13_lv_pmos W=0.685u L=0.15u
MN2 N14 N5 P5 VSS sg13_lv_nmos W=9.455u L=10.475u
MP2 N8 N8 VDD VDD sg13_lv_pmos W=0.73u L=14.705u
MP3 N5 N11 N10 VDD sg13_lv_pmos W=0.52u L=0.22u
MN3 N5 N12 N15 VSS sg13_lv_nmos W=0.775u L=0.48u
MP4 N6 N6 VDD VDD sg13_lv_pmos W=2.695u L=0.325u
MN4 N18 N17 N10 VSS sg13_lv_nmos W=1.87u L=1.985u
MN5 N4 N10 N3 VSS sg13_lv_nmos W=0.79u L=1.41u
MN6 N8 N15 VSS VSS sg13_lv_nmos W=0.37u L=16.095u
MN7 P6 N6 N11 VSS sg13_lv_nmos W=0.61u L=11.77u
MN8 N14 P3 N18 VSS sg13_lv_nmos W=2.485u L=0.395u
MN9 P1 N12 N15 VSS sg13_lv_nmos W=0.9u L=0.245u
MP5 N10 N16 VDD VDD sg13_lv_pmos W=4.695u L=0.215u
MN10 N9 P6 N12 VSS sg13_lv_nmos W=0.995u L=1.02u
MN11 N3 N6 VSS VSS sg13_lv_nmos W=4.175u L=1.9u
MP6 N13 P2 N4 VDD sg13_lv_pmos W=0.89u L=0.355u
MN12 N12 N8 VSS VSS sg13_lv_nmos W=0.33u L=0.37u
MN13 N17 N1 N14 VSS sg13_lv_nmos W=0.285u L=0.475u
MN14 N8 N15 N13 VSS sg13_lv_nmos W=8.05u L=0.37u
MN15 N5 P6 N3 VSS sg13_lv_nmos W=0.68u L=0.325u
MN16 VDD N4 VSS VSS sg13_lv_nmos W=2.135u L=0.155u
MN17 N3 P3 VSS VSS sg13_lv_nmos W=0.755u L=1.125u
MP7 N15 P5 N4 VDD sg13_lv_pmos W=8.305u L=0.8u
MN18 N17 VSS VSS VSS sg13_lv_nmos W=0.525u L=0.565u
MP8 P1 N6 N13 VDD sg13_lv_pmos W=0.73u L=0.775u
MN19 N8 N12 VSS VSS sg13_lv_nmos W=2.76u L=1.73u
MP9 P5 N7 N16 VDD sg13_lv_pmos W=7.76u L=0.665u
MN20 P1 P1 N8 VSS sg13_lv_nmos W=1.795u L=0.435u
MN21 N14 N10 N12 VSS sg13_lv_nmos W=0.21u L=0.275u
MN22 N5 P3 N16 VSS sg13_lv_nmos W=1.175u L=16.36u
MN23 P4 P4 N2 VSS sg13_lv_nmos W=1.34u L=16.45u
MP10 P6 P5 VDD VDD sg13_lv_pmos W=0.42u L=0.195u
MN24 N13 N18 VSS VSS sg13_lv_nmos W=0.66u L=4.75u
C1 P1 N6 cap_cmim w=9.515u l=8.645u m=4
MN25 P2 N15 VSS VSS sg13_lv_nmos W=0.875u L=1.79u
C2 N4 N13 cap_cmim w=8.13u l=8.855u m=2
MN26 N4 N12 VSS VSS sg13_lv_nmos W=0.32u L=1.45u
MN27 P6 N7 VSS VSS sg13_lv_nmos W=0.88u L=0.73u
MP11 N10 N11 N2 VDD sg13_lv_pmos W=0.56u L=0.465u
MP12 N9 VDD P2 VDD sg13_lv_pmos W=1.57u L=0.71u
MP13 N15 N16 N1 VDD sg13_lv_pmos W=0.45u L=0.35u
MN28 N15 N7 VSS VSS sg13_lv_nmos W=0.955u L=0.36u
MP14 N8 N13 N1 VDD sg13_lv_pmos W=0.195u L=0.255u
C3 N1 VSS cap_cmim w=11.605u l=7.425u m=6
MN29 N14 P1 VSS VSS sg13_lv_nmos W=6.31u L=0.19u
C4 N1 VSS cap_cmim w=4.125u l=3.225u m=3
MP15 N3 N10 VDD VDD sg13_lv_pmos W=2.92u L=0.28u
MP16 N7 VSS N6 VDD sg13_lv_pmos W=0.225u L=1.665u
MP17 N4 P5 VDD VDD sg13_lv_pmos W=0.455u L=0.915u
MN30 P3 VDD N13 VSS sg13_lv_nmos W=2.805u L=0.325u
MP18 N17 N6 VDD VDD sg13_lv_pmos W=0.455u L=0.26u
MP19 P1 N15 N18 VDD sg13_lv_pmos W=0.725u L=1.55u
MP20 P4 P2 N11 VDD sg13_lv_pmos W=1.605u L=12.055u
MN31 P2 N10 VSS VSS sg13_lv_nmos W=0.225u L=0.39u
MP21 N1 N15 VDD VDD sg13_lv_pmos W=0.8u L=0.98u
MN32 N1 P3 P4 VSS sg13_lv_nmos W=2.865u L=0.14u
.ENDS random_5
