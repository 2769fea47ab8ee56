* Random netlist for the layout generator, written by
* tests/cases/layout/make_random.py netlist(seed=10, n_devices=80):
* 37 NMOS, 41 PMOS and 2 cap_cmim device lines.  Not a circuit; every line is the script's output.
.SUBCKT random_10 P1 P2 P3 P4 P5 P6 VDD VSS
MN1 VDD P3 N25 VSS sg13_lv_nmos W=0.525u L=0.285u
MN2 N1 P6 VSS VSS sg13_lv_nmos W=5.92u L=0.435u
MN3 P6 N20 N7 VSS sg13_lv_nmos W=0.395u L=0.19u
MP1 N19 N14 N24 VDD sg13_lv_pmos W=2.335u L=1.645u
MN4 P1 N8 VSS VSS sg13_lv_nmos W=0.93u L=0.37u
MP2 P6 N7 VDD VDD sg13_lv_pmos W=1.89u L=0.42u
MP3 N4 N7 N13 VDD sg13_lv_pmos W=0.795u L=10.285u
MP4 N23 N16 VDD VDD sg13_lv_pmos W=9.01u L=0.475u
MN5 N9 N20 N5 VSS sg13_lv_nmos W=1.165u L=1.28u
MP5 N20 VDD VDD VDD sg13_lv_pmos W=1.72u L=1.115u
MP6 N19 N1 P4 VDD sg13_lv_pmos W=0.685u L=0.495u
MN6 N7 P2 VSS VSS sg13_lv_nmos W=0.87u L=1.335u
MP7 N20 P4 VDD VDD sg13_lv_pmos W=0.965u L=0.23u
MP8 N13 N17 P2 VDD sg13_lv_pmos W=0.595u L=0.41u
MN7 N23 N17 VSS VSS sg13_lv_nmos W=2.56u L=0.41u
MN8 N16 N6 VSS VSS sg13_lv_nmos W=8.25u L=0.25u
MP9 N7 N4 VDD VDD sg13_lv_pmos W=1.92u L=0.625u
MN9 P4 N5 VSS VSS sg13_lv_nmos W=1.255u L=1.42u
MN10 N20 N14 P3 VSS sg13_lv_nmos W=0.59u L=1.755u
MP10 N5 N20 N24 VDD sg13_lv_pmos W=4.77u L=0.95u
MN11 N20 N21 VSS VSS sg13_lv_nmos W=7.06u L=4.42u
MN12 N12 N22 N14 VSS sg13_lv_nmos W=1.25u L=0.46u
MP11 N26 N10 P1 VDD sg13_lv_pmos W=2.775u L=0.455u
MP12 N8 N25 VDD VDD sg13_lv_pmos W=0.235u L=5.86u
MP13 P2 P3 VDD VDD sg13_lv_pmos W=2.1u L=0.24u
MP14 N5 N17 VDD VDD sg13_lv_pmos W=0.31u L=0.255u
MN13 N21 N10 VSS VSS sg13_lv_nmos W=3.315u L=0.205u
MN14 N6 VSS VSS VSS sg13_lv_nmos W=0.64u L=0.405u
MP15 P2 N6 P4 VDD sg13_lv_pmos W=2.48u L=0.34u
C1 N6 VSS cap_cmim w=8.925u l=7.205u m=4
MN15 P6 N18 N3 VSS sg13_lv_nmos W=0.165u L=0.18u
MP16 N2 N14 VDD VDD sg13_lv_pmos W=0.94u L=0.505u
MP17 N16 N22 N4 VDD sg13_lv_pmos W=0.225u L=1.87u
MN16 N21 VSS VSS VSS sg13_lv_nmos W=0.18u L=0.2u
MN17 P5 N24 N6 VSS sg13_lv_nmos W=0.925u L=0.24u
MP18 N19 N25 VDD VDD sg13_lv_pmos W=0.5u L=12.13u
MN18 N15 P1 VSS VSS sg13_lv_nmos W=1.81u L=0.42u
MN19 P4 VDD VSS VSS sg13_lv_nmos W=0.25u L=16.775u
MN20 VDD VDD VSS VSS sg13_lv_nmos W=0.43u L=1.945u
MN21 N24 P6 VSS VSS sg13_lv_nmos W=0.375u L=1.52u
MN22 N22 N7 N10 VSS sg13_lv_nmos W=0.805u L=1.485u
MP19 N14 N7 N4 VDD sg13_lv_pmos W=0.24u L=1.665u
MP20 P6 N8 N24 VDD sg13_lv_pmos W=0.955u L=0.34u
MN23 N17 N11 VSS VSS sg13_lv_nmos W=0.565u L=1.78u
MP21 N5 P4 VDD VDD sg13_lv_pmos W=4.18u L=10.56u
MN24 P5 P6 VSS VSS sg13_lv_nmos W=2.36u L=0.13u
MP22 P4 N11 P6 VDD sg13_lv_pmos W=2.22u L=1.505u
MP23 N4 N23 N26 VDD sg13_lv_pmos W=1.395u L=0.275u
MN25 N23 N24 VSS VSS sg13_lv_nmos W=1.055u L=0.365u
MP24 P6 N24 VDD VDD sg13_lv_pmos W=2.355u L=0.565u
MP25 N14 P3 VDD VDD sg13_lv_pmos W=0.4u L=0.425u
MN26 N26 N10 VSS VSS sg13_lv_nmos W=0.6u L=0.355u
MP26 P2 N4 VDD VDD sg13_lv_pmos W=0.755u L=1.255u
MP27 N4 N22 N16 VDD sg13_lv_pmos W=0.285u L=0.36u
MP28 N2 N22 P5 VDD sg13_lv_pmos W=0.56u L=0.13u
MN27 N1 N22 P3 VSS sg13_lv_nmos W=0.765u L=0.205u
MP29 N24 N7 P5 VDD sg13_lv_pmos W=0.475u L=0.185u
MN28 N7 N6 VSS VSS sg13_lv_nmos W=2.79u L=0.39u
MP30 N21 N18 N3 VDD sg13_lv_pmos W=0.88u L=0.63u
MP31 P1 N6 VDD VDD sg13_lv_pmos W=1.58u L=1.95u
MP32 N6 N15 VDD VDD sg13_lv_pmos W=2.2u L=0.385u
MP33 P6 N1 VDD VDD sg13_lv_pmos W=0.285u L=1.19u
MP34 N6 P5 N18 VDD sg13_lv_pmos W=2.45u L=0.825u
MP35 N25 P1 N23 VDD sg13_lv_pmos W=0.935u L=0.915u
MN29 N5 N21 VSS VSS sg13_lv_nmos W=0.98u L=0.895u
MN30 P3 P4 VSS VSS sg13_lv_nmos W=1.135u L=0.465u
MN31 P4 N14 N18 VSS sg13_lv_nmos W=0.575u L=0.295u
MN32 N16 N13 N1 VSS sg13_lv_nmos W=0.74u L=0.235u
MP36 N10 N4 N5 VDD sg13_lv_pmos W=2.95u L=10.805u
MN33 N3 N5 VSS VSS sg13_lv_nmos W=0.895u L=0.47u
MP37 N24 N4 VDD VDD sg13_lv_pmos W=1.785u L=7.24u
MN34 N3 N17 P5 VSS sg13_lv_nmos W=0.84u L=1.965u
MP38 N16 N13 VDD VDD sg13_lv_pmos W=0.22u L=0.435u
C2 N26 VSS cap_cmim w=7.995u l=7.49u m=1
MN35 N5 N25 N9 VSS sg13_lv_nmos W=1.27u L=0.185u
MN36 N6 N11 VSS VSS sg13_lv_nmos W=1.01u L=0.31u
MP39 P1 N16 N2 VDD sg13_lv_pmos W=0.755u L=0.165u
MP40 N5 N25 P2 VDD sg13_lv_pmos W=0.815u L=0.885u
MN37 N26 N14 N14 VSS sg13_lv_nmos W=0.63u L=0.52u
MP41 N25 N21 P2 VDD sg13_lv_pmos W=1.42u L=17.82u
.ENDS random_10
