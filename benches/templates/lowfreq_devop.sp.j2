* {{ title }}
* low-frequency analysis, independent check of the device table: rendered by iftrip/lowfreq.py
* (independent_devices) from benches/templates/lowfreq_devop.sp.j2; corner {{ mos }}/{{ temp }}C.
* An operating point of each device on the input node, alone: instanced from the block's
* netlist at its drawn size, every one of its nets on a source of its own (no node is shared
* between devices), the node's net at the analysis' solved voltage {{ v_x }} V, rails at
* 0 and VDD, every other net at the bias the analysis states for that device. Written
* apart from the sweep decks (lowfreq_dc.sp.j2, lowfreq_op.sp.j2): the analysis compares
* its device table with these currents.
.lib cornerMOSlv.lib mos_{{ mos }}
.temp {{ temp }}
.options {{ options }}
{% for d in devices -%}
* {{ d.name }}: {{ d.kind }} W={{ d.w }}u L={{ d.l }}u m={{ d.m }}, terminals d g s b on {{ d.nets | join(" ") }}
{% for s in d.sources -%}
V{{ s.name }} {{ s.node }} 0 {{ s.v }}
{% endfor -%}
XI{{ loop.index }} {{ d.nodes | join(" ") }} sg13_lv_{{ d.kind }} w={{ d.w }}u l={{ d.l }}u ng=1 m={{ d.m }}
{% endfor -%}
.control
option numdgt=12
op
{% for d in devices -%}
* the current into the input node from {{ d.name }}: into the + terminal of its node source
let ic{{ loop.index }} = i(v{{ d.node_source | lower }})
echo "devop {{ d.name }}: i=$&ic{{ loop.index }}"
{% endfor -%}
echo "lowfreq_devop: done"
.endc
.end
