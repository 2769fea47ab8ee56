* {{ title }}
* low-frequency analysis: the pseudo-resistor's small-signal conductance at its operating point,
* rendered by iftrip/lowfreq.py from benches/templates/lowfreq_pr.sp.j2; corner {{ mos }}/{{ temp }}C.
* Each of its two devices at the operating point (input end {{ v_x }} V, middle node {{ v_rm }} V,
* far end {{ v_ocm }} V), in copies, each copy with a unit AC drive on one terminal, ammeters at
* the terminals that matter: the partial conductances from which iftrip.lowfreq eliminates the
* middle node (each device also draws current from its body, so a device's current at one
* terminal is not the negative of its current at the other).
.lib cornerMOSlv.lib mos_{{ mos }}
.temp {{ temp }}
.options {{ options }}
VDD VDD 0 {{ vdd }}
* device A (source on the input end), drive on the middle node
VM1 M1 0 DC {{ v_rm }} AC 1
VX1 X1 0 DC {{ v_x }}
VAX1 X1 AX1 0
VAM1 M1 AM1 0
XA1 AM1 AM1 AX1 VDD sg13_lv_pmos w={{ pr.w }}u l={{ pr.l }}u ng=1 m={{ pr.m }}
* device A, drive on the input end
VM2 M2 0 DC {{ v_rm }}
VX2 X2 0 DC {{ v_x }} AC 1
VAX2 X2 AX2 0
VAM2 M2 AM2 0
XA2 AM2 AM2 AX2 VDD sg13_lv_pmos w={{ pr.w }}u l={{ pr.l }}u ng=1 m={{ pr.m }}
* device B (source on the far end), drive on the middle node
VM3 M3 0 DC {{ v_rm }} AC 1
VBM3 M3 BM3 0
VO3 O3 0 DC {{ v_ocm }}
XB3 BM3 BM3 O3 VDD sg13_lv_pmos w={{ pr.w }}u l={{ pr.l }}u ng=1 m={{ pr.m }}
* device B, drive on the far end
VM4 M4 0 DC {{ v_rm }}
VBM4 M4 BM4 0
VO4 O4 0 DC {{ v_ocm }} AC 1
XB4 BM4 BM4 O4 VDD sg13_lv_pmos w={{ pr.w }}u l={{ pr.l }}u ng=1 m={{ pr.m }}
.control
op
let iax = i(vax1)
let iam = i(vam1)
let ibm = i(vbm3)
echo "pr_dc: iax=$&iax iam=$&iam ibm=$&ibm"
ac lin 1 {{ ac_hz }} {{ ac_hz }}
let cm = real(i(vax1))
let amm = real(i(vam1))
let cx = real(i(vax2))
let amx = real(i(vam2))
let bmm = real(i(vbm3))
let bmo = real(i(vbm4))
echo "pr_ss: cm=$&cm amm=$&amm cx=$&cx amx=$&amx bmm=$&bmm bmo=$&bmo"
echo "lowfreq_pr: done"
.endc
.end
