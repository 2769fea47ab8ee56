* Corner cases for the layout generator (written by the project): source follower with
* its drain on VDD in an NMOS row, PMOS drain on VSS, gates tied to the supplies, wide
* and long devices, a cap with its bottom plate on VDD, unit-cap arrays of 3 and 7
* (7 leaves holes in its array), continuation lines and lower-case keywords.
.subckt corners IN OUT BIAS VDD VSS
MSF VDD IN OUT VSS sg13_lv_nmos W=3u L=0.13u
MBIAS OUT BIAS VSS VSS sg13_lv_nmos W=1.5u L=10u
MPD VSS IN N2 VDD sg13_lv_pmos W=2u L=0.5u
MPT N2 VSS VDD VDD sg13_lv_pmos W=0.15u
+ L=0.13u
MNT N3 VDD N2 VSS sg13_lv_nmos w=0.155u l=0.155u
MPL N3 N3 VDD VDD sg13_lv_pmos W=0.3u L=20u
MNW BIAS BIAS VSS VSS sg13_lv_nmos W=5u L=1u
MPW BIAS N3 VDD VDD sg13_lv_pmos W=4.5u L=0.2u
C1 OUT VDD cap_cmim w=3u l=3u m=3
C2 N2 IN cap_cmim w=4.5u l=3.2u m=7
C3 BIAS VSS cap_cmim w=10u l=12u m=1
.ends corners
