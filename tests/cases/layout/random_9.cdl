* Random netlist for the layout generator, written by
* tests/cases/layout/make_random.py netlist(seed=9, n_devices=75):
* 44 NMOS, 24 PMOS and 7 cap_cmim device lines.  Not a circuit; every line is the script's output.
.SUBCKT random_9 P1 P2 P3 P4 P5 VDD VSS
MP1 N22 P1 N5 VDD sg13_lv_pmos W=0.33u L=0.305u
MN1 P3 P3 N5 VSS sg13_lv_nmos W=0.33u L=1.48u
MN2 N20 P3 VSS VSS sg13_lv_nmos W=2.555u L=0.19u
MN3 N23 N4 N1 VSS sg13_lv_nmos W=0.43u L=6.155u
MN4 N1 N10 N13 VSS sg13_lv_nmos W=0.905u L=12.965u
MP2 N24 N16 VDD VDD sg13_lv_pmos W=0.545u L=0.47u
MP3 N13 P4 VDD VDD sg13_lv_pmos W=3.655u L=0.85u
MN5 N17 N18 P2 VSS sg13_lv_nmos W=2.735u L=1.455u
MN6 N19 N10 VSS VSS sg13_lv_nmos W=2.265u L=2.735u
MN7 N14 P3 N17 VSS sg13_lv_nmos W=0.39u L=0.245u
MP4 N13 P1 VDD VDD sg13_lv_pmos W=0.245u L=0.335u
MN8 N8 VSS N14 VSS sg13_lv_nmos W=4.41u L=0.35u
MN9 P4 N10 N2 VSS sg13_lv_nmos W=0.3u L=0.18u
MP5 N2 N19 VDD VDD sg13_lv_pmos W=0.96u L=0.13u
MN10 N16 N12 P1 VSS sg13_lv_nmos W=0.28u L=0.395u
MP6 N15 VSS VDD VDD sg13_lv_pmos W=9.54u L=0.305u
MP7 N25 P2 N7 VDD sg13_lv_pmos W=0.155u L=8.195u
MN11 N9 P4 VSS VSS sg13_lv_nmos W=2.255u L=1.52u
MP8 N15 P3 VDD VDD sg13_lv_pmos W=7.665u L=0.245u
MN12 N13 P2 VSS VSS sg13_lv_nmos W=0.42u L=0.85u
MN13 N15 P3 VSS VSS sg13_lv_nmos W=2.715u L=1.04u
MP9 VSS N20 VDD VDD sg13_lv_pmos W=2.2u L=0.335u
MN14 P1 N21 P4 VSS sg13_lv_nmos W=0.83u L=0.27u
MP10 N7 VDD P2 VDD sg13_lv_pmos W=0.27u L=0.385u
C1 N16 N8 cap_cmim w=11.595u l=8.505u m=5
MN15 P5 N12 N7 VSS sg13_lv_nmos W=0.64u L=0.955u
MN16 N4 P1 VSS VSS sg13_lv_nmos W=0.695u L=17.45u
MN17 N17 N5 VSS VSS sg13_lv_nmos W=4.83u L=0.35u
MN18 N14 P2 N25 VSS sg13_lv_nmos W=0.27u L=0.345u
MN19 N12 N13 VSS VSS sg13_lv_nmos W=0.875u L=0.485u
MP11 P2 N25 N7 VDD sg13_lv_pmos W=0.66u L=10.955u
MN20 N14 N2 N25 VSS sg13_lv_nmos W=0.6u L=0.285u
MN21 N25 N12 VSS VSS sg13_lv_nmos W=1.855u L=0.94u
MN22 N2 VSS N14 VSS sg13_lv_nmos W=1.865u L=0.21u
MN23 N20 N8 VSS VSS sg13_lv_nmos W=0.74u L=2.855u
C2 N6 VSS cap_cmim w=3.97u l=11.54u m=5
MN24 N8 N16 N12 VSS sg13_lv_nmos W=2.28u L=0.37u
C3 P2 N9 cap_cmim w=3.935u l=5.42u m=4
MP12 P4 N1 N17 VDD sg13_lv_pmos W=0.785u L=0.29u
MP13 N2 N20 N7 VDD sg13_lv_pmos W=2.655u L=0.325u
MN25 VDD P4 VSS VSS sg13_lv_nmos W=0.305u L=0.315u
MN26 N7 N1 N9 VSS sg13_lv_nmos W=6.565u L=0.23u
MN27 P3 P1 VSS VSS sg13_lv_nmos W=0.17u L=0.41u
MN28 N18 N13 N25 VSS sg13_lv_nmos W=0.695u L=3.21u
MP14 N18 P5 N23 VDD sg13_lv_pmos W=2.635u L=0.455u
MN29 N6 N9 VSS VSS sg13_lv_nmos W=0.52u L=0.47u
MP15 N22 N20 VDD VDD sg13_lv_pmos W=2.685u L=0.295u
MP16 N9 N7 VDD VDD sg13_lv_pmos W=0.38u L=0.205u
C4 N21 N6 cap_cmim w=6.83u l=7.56u m=1
MN30 N14 P3 VSS VSS sg13_lv_nmos W=7.82u L=0.145u
MP17 N14 N18 VDD VDD sg13_lv_pmos W=0.71u L=1.47u
MN31 P3 N18 N1 VSS sg13_lv_nmos W=0.995u L=0.395u
C5 N24 VSS cap_cmim w=5.62u l=7.34u m=3
MN32 N6 N11 N12 VSS sg13_lv_nmos W=8.18u L=1.685u
MP18 P3 VSS N18 VDD sg13_lv_pmos W=0.58u L=0.435u
MP19 N9 N13 N16 VDD sg13_lv_pmos W=0.295u L=0.53u
MN33 N15 N10 P3 VSS sg13_lv_nmos W=2.955u L=1.205u
MN34 N25 VSS N12 VSS sg13_lv_nmos W=0.625u L=0.24u
MN35 P3 N6 N6 VSS sg13_lv_nmos W=6.33u L=7.805u
MN36 N15 N14 VSS VSS sg13_lv_nmos W=0.755u L=0.39u
MP20 N2 N5 N10 VDD sg13_lv_pmos W=0.3u L=0.7u
MN37 VDD N17 N5 VSS sg13_lv_nmos W=3.545u L=0.235u
MP21 P4 P3 VDD VDD sg13_lv_pmos W=1.405u L=0.365u
MP22 N11 N2 N17 VDD sg13_lv_pmos W=1.495u L=0.3u
MP23 P5 N8 N4 VDD sg13_lv_pmos W=1.47u L=1.475u
MP24 N15 N11 VDD VDD sg13_lv_pmos W=0.845u L=8.8u
MN38 P2 N6 N3 VSS sg13_lv_nmos W=0.255u L=0.49u
C6 N10 N17 cap_cmim w=4.755u l=9.44u m=4
MN39 N18 N16 N16 VSS sg13_lv_nmos W=1.4u L=0.315u
MN40 P4 N4 N8 VSS sg13_lv_nmos W=0.87u L=0.14u
MN41 P5 N1 N16 VSS sg13_lv_nmos W=0.505u L=1.725u
MN42 P5 P5 VSS VSS sg13_lv_nmos W=0.825u L=0.365u
MN43 P4 P4 N16 VSS sg13_lv_nmos W=0.76u L=17.28u
C7 N1 N24 cap_cmim w=6.115u l=11.045u m=3
MN44 VDD N17 VSS VSS sg13_lv_nmos W=0.255u L=0.385u
.ENDS random_9
