* a cut-down Magic extraction for tests/test_drift.py: capacitors touching XP
.subckt iftrip_amp VDD VSS INN INP OUTN OUTP
X1 XP INP cap_cmim l=8u w=8u
X45 MULP XP NP1P VDD sg13_lv_pmos ad=0.65702p pd=7.585u as=0 ps=0 w=1.2u l=8u
C0 OUTP ACM 0.12219f
C63 INP XP 9.5f
C99 VDD XP 7.5f
C358 XP XN 0.4265f
C575 XP VSS 0.15p
C26 DPY1 XP 0
C241 OUTN XP 1.78f
C9 INN XN 9.57078f
.ends
