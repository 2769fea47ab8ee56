* {{ title }}
* low-frequency analysis, the pseudo-resistor's table: rendered by iftrip/lowfreq.py from
* benches/templates/lowfreq_prtab.sp.j2; corner {{ mos }}/{{ temp }}C
.lib cornerMOSlv.lib mos_{{ mos }}
.temp {{ temp }}
.options {{ options }}
VDD VDD 0 {{ vdd }}
VX X 0 0
* the pseudo-resistor (two diode-connected PMOS back to back, bodies at VDD), its middle node
* driven: the table from which iftrip.lowfreq solves the middle node; far end at the output
* common mode {{ v_ocm }} V
VRM RM 0 0
VPO PO 0 {{ v_ocm }}
* device A: ammeters at its source (the input end) and at its gate and drain (the middle node);
* the two differ by what the device draws from its body (the N-well at VDD)
VPA X XPA 0
VPM RM XPM 0
XPRA XPM XPM XPA VDD sg13_lv_pmos w={{ pr.w }}u l={{ pr.l }}u ng=1 m={{ pr.m }}
VPB RM XPB 0
XPRB XPB XPB PO VDD sg13_lv_pmos w={{ pr.w }}u l={{ pr.l }}u ng=1 m={{ pr.m }}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc VRM {{ vrm.start }} {{ vrm.stop }} {{ vrm.step }} VX {{ prx.start }} {{ prx.stop }} {{ prx.step }}
wrdata dc_pr.txt i(vpa) i(vpm) i(vpb)
echo "lowfreq_prtab: done"
.endc
.end
