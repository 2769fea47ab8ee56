* {{ title }}
* low-frequency analysis, the pseudo-resistor's device table: rendered by iftrip/lowfreq.py
* (iftrip.prchain) from benches/templates/lowfreq_prdev.sp.j2; corner {{ mos }}/{{ temp }}C.
* One diode-connected PMOS of the pseudo-resistor chain (gate tied to drain, body at VDD),
* both terminals driven, every node of the deck driven: the currents at its source and at
* its gate/drain over a grid of the two voltages. iftrip.prchain solves the chain's
* floating nodes from this table; ngspice solves none of them.
.lib cornerMOSlv.lib mos_{{ mos }}
.temp {{ temp }}
.options {{ options }}
VDD VDD 0 {{ vdd }}
VS S 0 0
VD D 0 0
* ammeters: current from the source node into the device's source, and from the
* drain node into its gate and drain (they differ by what it draws from its body)
VAS S XS 0
VAD D XD 0
XPR XD XD XS VDD sg13_lv_pmos w={{ pr.w }}u l={{ pr.l }}u ng=1 m={{ pr.m }}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc VD {{ g.start }} {{ g.stop }} {{ g.step }} VS {{ g.start }} {{ g.stop }} {{ g.step }}
wrdata dc_prdev.txt i(vas) i(vad)
echo "lowfreq_prdev: done"
.endc
.end
