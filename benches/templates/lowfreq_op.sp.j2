* {{ title }}
* low-frequency analysis at the operating point: rendered by iftrip/lowfreq.py from
* benches/templates/lowfreq_op.sp.j2; corner {{ mos }}/{{ temp }}C
.lib cornerMOSlv.lib mos_{{ mos }}
.lib cornerDIO.lib {{ diode.section }}
.temp {{ temp }}
.options {{ options }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
* the input node at the operating point {{ v_x }} V, with a unit AC drive for the gate capacitance
VX X 0 DC {{ v_x }} AC 1
{% for n, v in fixed.items() -%}
V{{ n }} {{ n }} 0 {{ v }}
{% endfor -%}
{% for c in copies -%}
VA{{ c.tag }} X XA{{ c.tag }} 0
X{{ c.tag }} {{ c.nodes | join(" ") }} {{ c.model }} w={{ c.w }}u l={{ c.l }}u ng=1 m={{ c.m }}
{% endfor -%}
* the layout's antenna diode on the input node (in no netlist), alone
VAD X XAD 0
XDANT VSS XAD dantenna w={{ diode.w }}u l={{ diode.l }}u
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
{% for c in copies -%}
let dv{{ loop.index }} = i(va{{ c.tag | lower }})
echo "dev {{ c.tag }}: i=$&dv{{ loop.index }}"
echo "noise {{ c.tag }}: sigs=$&@n.x{{ c.tag | lower }}.n{{ c.model }}[sigs] sigd=$&@n.x{{ c.tag | lower }}.n{{ c.model }}[sigd]"
{% endfor -%}
let idiode = i(vad)
echo "diode: i=$&idiode"
ac lin 1 {{ ac_hz }} {{ ac_hz }}
{% for c in copies -%}
let ar{{ loop.index }} = real(i(va{{ c.tag | lower }}))
let ai{{ loop.index }} = imag(i(va{{ c.tag | lower }}))
echo "ac {{ c.tag }}: re=$&ar{{ loop.index }} im=$&ai{{ loop.index }}"
{% endfor -%}
echo "lowfreq_op: done"
.endc
.end
