* Random netlist for the layout generator, written by
* tests/cases/layout/make_random.py netlist(seed=6, n_devices=62):
* 29 NMOS, 31 PMOS and 2 cap_cmim device lines.  Not a circuit; every line is the script's output.
.SUBCKT random_6 P1 P2 P3 P4 P5 P6 VDD VSS
MN1 N14 N16 VSS VSS sg13_lv_nmos W=0.92u L=0.38u
C1 N10 P6 cap_cmim w=10.975u l=5.475u m=5
MN2 P1 VSS VSS VSS sg13_lv_nmos W=2.455u L=0.365u
MN3 P6 N10 P2 VSS sg13_lv_nmos W=9.28u L=0.465u
MP1 P5 N10 VDD VDD sg13_lv_pmos W=1.62u L=0.865u
MP2 P3 VSS N17 VDD sg13_lv_pmos W=0.235u L=1.91u
MP3 N3 P3 VDD VDD sg13_lv_pmos W=9.695u L=0.14u
MP4 N10 P5 N1 VDD sg13_lv_pmos W=0.71u L=0.305u
MP5 N6 N13 VDD VDD sg13_lv_pmos W=0.19u L=0.305u
MN4 P2 N10 VSS VSS sg13_lv_nmos W=1.635u L=1.11u
MP6 P2 P2 N5 VDD sg13_lv_pmos W=5.14u L=1.375u
MP7 P6 P6 P4 VDD sg13_lv_pmos W=0.78u L=0.825u
MP8 P5 N11 P6 VDD sg13_lv_pmos W=0.34u L=0.375u
MP9 N8 N2 N17 VDD sg13_lv_pmos W=2.935u L=0.28u
MP10 N20 P1 N13 VDD sg13_lv_pmos W=0.635u L=0.135u
MN5 N2 N11 N16 VSS sg13_lv_nmos W=2.9u L=0.245u
MN6 P2 P6 P5 VSS sg13_lv_nmos W=0.75u L=0.79u
MP11 P2 N12 VDD VDD sg13_lv_pmos W=0.435u L=1.075u
MN7 P3 N17 N4 VSS sg13_lv_nmos W=1.15u L=0.41u
MN8 P1 P4 P6 VSS sg13_lv_nmos W=2.73u L=10.71u
MP12 N15 N4 VDD VDD sg13_lv_pmos W=2.65u L=0.135u
MN9 N5 N20 N17 VSS sg13_lv_nmos W=1.235u L=0.58u
MN10 P1 N17 VSS VSS sg13_lv_nmos W=0.585u L=0.16u
MN11 P1 P1 VSS VSS sg13_lv_nmos W=0.485u L=0.3u
MP13 N16 P5 VDD VDD sg13_lv_pmos W=0.91u L=0.46u
MP14 P2 N10 N3 VDD sg13_lv_pmos W=0.72u L=0.24u
MP15 P4 N20 VDD VDD sg13_lv_pmos W=2.21u L=0.465u
MP16 N16 N12 N10 VDD sg13_lv_pmos W=4.58u L=1.67u
MN12 P5 P1 VSS VSS sg13_lv_nmos W=0.9u L=9.43u
MP17 N14 N19 VDD VDD sg13_lv_pmos W=1.59u L=3.825u
C2 N1 P5 cap_cmim w=10.21u l=11.82u m=2
MN13 N6 P2 N19 VSS sg13_lv_nmos W=6.365u L=1.495u
MP18 P2 P1 P3 VDD sg13_lv_pmos W=0.92u L=0.895u
MN14 N19 N11 VSS VSS sg13_lv_nmos W=3.885u L=15.615u
MP19 N18 N1 VDD VDD sg13_lv_pmos W=1.625u L=0.245u
MP20 N14 P5 N18 VDD sg13_lv_pmos W=0.935u L=0.255u
MP21 N3 P2 VDD VDD sg13_lv_pmos W=5.805u L=0.655u
MN15 P2 P1 N15 VSS sg13_lv_nmos W=0.275u L=0.345u
MP22 N6 N6 VDD VDD sg13_lv_pmos W=2.2u L=0.545u
MN16 P5 P5 VSS VSS sg13_lv_nmos W=4.305u L=1.725u
MN17 P6 N10 VSS VSS sg13_lv_nmos W=0.365u L=0.29u
MP23 N3 N19 VDD VDD sg13_lv_pmos W=0.205u L=0.285u
MN18 N10 N14 N11 VSS sg13_lv_nmos W=1.65u L=0.15u
MP24 P2 N1 N1 VDD sg13_lv_pmos W=0.535u L=1.455u
MP25 VSS N18 VDD VDD sg13_lv_pmos W=1.91u L=1.395u
MN19 N12 N15 VSS VSS sg13_lv_nmos W=1.31u L=0.72u
MN20 N9 P2 N14 VSS sg13_lv_nmos W=0.965u L=3.155u
MN21 N3 N15 N11 VSS sg13_lv_nmos W=1.92u L=0.4u
MN22 N16 P4 N12 VSS sg13_lv_nmos W=0.505u L=0.45u
MN23 P5 N16 P2 VSS sg13_lv_nmos W=0.7u L=0.24u
MP26 N4 N6 VDD VDD sg13_lv_pmos W=0.665u L=0.695u
MN24 N4 N4 N9 VSS sg13_lv_nmos W=0.165u L=17.87u
MP27 N15 N7 VDD VDD sg13_lv_pmos W=2.905u L=4.195u
MN25 N11 P5 P1 VSS sg13_lv_nmos W=0.5u L=0.845u
MP28 N8 P1 N14 VDD sg13_lv_pmos W=7.865u L=1.745u
MN26 P4 N14 N20 VSS sg13_lv_nmos W=0.325u L=0.355u
MP29 N1 N19 N13 VDD sg13_lv_pmos W=1.575u L=1.54u
MP30 N5 N13 N15 VDD sg13_lv_pmos W=0.785u L=1.615u
MN27 P2 N6 N13 VSS sg13_lv_nmos W=0.9u L=0.315u
MN28 N13 N10 VSS VSS sg13_lv_nmos W=0.885u L=0.425u
MP31 VSS P3 N10 VDD sg13_lv_pmos W=9.215u L=0.405u
MN29 N11 N15 VSS VSS sg13_lv_nmos W=0.61u L=0.24u
.ENDS random_6
