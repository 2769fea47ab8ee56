* {{ title }}
* low-frequency analysis, DC sweeps: rendered by iftrip/lowfreq.py from benches/templates/lowfreq_dc.sp.j2
* corner {{ mos }}/{{ temp }}C; the block's devices on the OTA input node XP, each alone at its
* drawn size, every terminal driven by an ideal source (sources live in benches only)
.lib cornerMOSlv.lib mos_{{ mos }}
.lib cornerDIO.lib {{ diode.section }}
.temp {{ temp }}
.options {{ options }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
VX X 0 {{ v_x0 }}
VMID MID 0 {{ vdd / 2 }}
{% for n, v in fixed.items() -%}
V{{ n }} {{ n }} 0 {{ v }}
{% endfor -%}
* devices whose gate or junction is on the input node, each through its own 0 V ammeter
* (the current into the device from X); other terminals at the probe run's averages
* (A_<net>) or, for the bounds, at a rail
{% for c in copies -%}
VA{{ c.tag }} X XA{{ c.tag }} 0
X{{ c.tag }} {{ c.nodes | join(" ") }} {{ c.model }} w={{ c.w }}u l={{ c.l }}u ng=1 m={{ c.m }}
{% endfor -%}
* the layout's antenna diode on the input node (n+ diffusion in the substrate, drawn by
* layout/gen_layout.py and in no netlist), alone, through its own ammeter
VAD X XAD 0
XDANT VSS XAD dantenna w={{ diode.w }}u l={{ diode.l }}u
* the Muller C-element's ramp currents against the input voltage: input devices with their
* switches on, drains at VDD/2
XRMP1 RDP X RNP VDD sg13_lv_pmos w={{ mul.wp }}u l={{ mul.lp }}u ng=1 m=1
XRMP2 RNP VSS VDD VDD sg13_lv_pmos w={{ sw.wp }}u l={{ sw.l }}u ng=1 m=1
VRMP RDP MID 0
XRMN1 RDN X RNN VSS sg13_lv_nmos w={{ mul.wn }}u l={{ mul.ln }}u ng=1 m=1
XRMN2 RNN VDD VSS VSS sg13_lv_nmos w={{ sw.wn }}u l={{ sw.l }}u ng=1 m=1
VRMN MID RDN 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc VX {{ vx.start }} {{ vx.stop }} {{ vx.step }}
wrdata dc_x.txt {% for c in copies %}i(va{{ c.tag | lower }}) {% endfor %}i(vrmp) i(vrmn) i(vad)
echo "lowfreq_dc: done"
.endc
.end
