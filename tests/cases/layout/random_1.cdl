* Random netlist for the layout generator, written by
* tests/cases/layout/make_random.py netlist(seed=1, n_devices=40):
* 19 NMOS, 19 PMOS and 2 cap_cmim device lines.  Not a circuit; every line is the script's output.
.SUBCKT random_1 P1 P2 P3 VDD VSS
MN1 P1 N10 N3 VSS sg13_lv_nmos W=2.38u L=13.225u
MP1 N2 N9 N9 VDD sg13_lv_pmos W=2.555u L=2.115u
MP2 P1 N2 N4 VDD sg13_lv_pmos W=0.615u L=1.01u
MP3 P1 N11 N9 VDD sg13_lv_pmos W=0.945u L=1.345u
C1 N12 N10 cap_cmim w=4.85u l=9.005u m=2
MN2 N9 N3 N6 VSS sg13_lv_nmos W=0.17u L=0.305u
MN3 P2 N1 N3 VSS sg13_lv_nmos W=0.475u L=0.235u
MP4 P2 N7 N8 VDD sg13_lv_pmos W=0.64u L=0.25u
MP5 N5 N6 N4 VDD sg13_lv_pmos W=1.05u L=0.38u
MN4 N11 N3 VSS VSS sg13_lv_nmos W=0.43u L=14.915u
MN5 N10 N12 VSS VSS sg13_lv_nmos W=1.82u L=1.59u
MN6 P2 VDD VSS VSS sg13_lv_nmos W=0.245u L=0.32u
MN7 P3 N11 N2 VSS sg13_lv_nmos W=3.385u L=1.055u
MP6 P2 N12 VDD VDD sg13_lv_pmos W=0.59u L=0.495u
MP7 N8 N11 N13 VDD sg13_lv_pmos W=0.795u L=0.335u
MP8 N12 N10 P1 VDD sg13_lv_pmos W=0.87u L=1.365u
MN8 N3 N6 N10 VSS sg13_lv_nmos W=8.47u L=0.47u
MN9 N4 P2 VSS VSS sg13_lv_nmos W=0.575u L=1.15u
MP9 N13 N8 VDD VDD sg13_lv_pmos W=0.855u L=1.32u
MP10 N2 VSS VDD VDD sg13_lv_pmos W=1.87u L=0.37u
MN10 N2 N5 N6 VSS sg13_lv_nmos W=1.29u L=0.305u
MN11 P2 P2 P1 VSS sg13_lv_nmos W=0.295u L=0.6u
MN12 N5 N11 VSS VSS sg13_lv_nmos W=0.28u L=0.37u
C2 N7 N10 cap_cmim w=7.38u l=5.72u m=1
MP11 VSS N8 VDD VDD sg13_lv_pmos W=6.025u L=1.315u
MN13 N8 N8 VSS VSS sg13_lv_nmos W=7.665u L=0.265u
MP12 N1 P2 N6 VDD sg13_lv_pmos W=0.465u L=0.305u
MP13 N8 N12 VDD VDD sg13_lv_pmos W=6.995u L=2.84u
MN14 P2 N8 N7 VSS sg13_lv_nmos W=0.89u L=0.735u
MP14 N6 P1 N10 VDD sg13_lv_pmos W=3.765u L=0.135u
MN15 N11 N9 N2 VSS sg13_lv_nmos W=1.195u L=0.24u
MP15 N10 N2 N8 VDD sg13_lv_pmos W=0.92u L=0.26u
MP16 N5 P2 N4 VDD sg13_lv_pmos W=0.21u L=1.13u
MP17 N6 P3 N12 VDD sg13_lv_pmos W=0.71u L=11.28u
MN16 P1 VSS N3 VSS sg13_lv_nmos W=2.065u L=2.385u
MP18 N12 N9 N2 VDD sg13_lv_pmos W=0.87u L=0.185u
MN17 N12 P1 VSS VSS sg13_lv_nmos W=9.54u L=1.11u
MP19 N7 N13 N11 VDD sg13_lv_pmos W=9.69u L=0.27u
MN18 N9 P1 VSS VSS sg13_lv_nmos W=0.41u L=0.32u
MN19 N12 N9 VSS VSS sg13_lv_nmos W=1.315u L=12.525u
.ENDS random_1
