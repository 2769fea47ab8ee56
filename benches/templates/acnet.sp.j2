* {{ title }}
* AC bench of the feedback network alone: one half-circuit (the XP side of the block:
* Cin from INP to XP, Cf from XP to OUTN, the pseudo-resistor chain across Cf, as in
* design/templates/amp.spice.j2, at the block's sizes from design/params.yaml), closed by an
* IDEAL amplifier (EAMP, a VCVS: allowed in a bench, never in the block) whose virtual ground
* holds X at the analysis' operating point v_x; IDEV injects the analysis' leakage i_dev
* INTO X. Rendered by iftrip/acnet.py.
{%- if method == "feed" %}
* Method "feed": every node of the chain, and X, is held at the analysis' DC solution
* through a DC feed (a source at the node's voltage in series with an inductor of
* {{ feed_l }} H: a short at DC, an open in AC), and the amplifier's output is offset to the
* analysis' v_out_cm (VOB). ngspice solves no floating node at DC; the feeds' currents are
* the analysis' KCL misses at the nodes, and the AC analysis is the network linearised at
* the analysis' operating point.
{%- else %}
* Method "op": ngspice's own operating point of the chain (started at the analysis'
* solution by .nodeset), so the DC output shows where the pseudo-resistor puts the output.
{%- endif %}
*
{%- if ground_at_v_x %}
* Reference: ngspice's node 0 sits at the DC level of X (v_x = {{ v_x_abs }} V absolute).
* Every source below is given relative to v_x; an absolute voltage is the printed value plus
* v_x. The devices see only voltage differences, so this changes no physics, only the
* arithmetic: a node's currents are summed from conductance-times-voltage terms, and with
* the nodes near 0.25 V above ground that sum is resolved only in steps of one unit in the
* last place of 0.25 V (5.6e-17 V) times the conductances at the node (the kit's cap_cmim
* holds a 55 mOhm, 18 S, series resistor): about 1e-15 A, the pseudo-resistor's whole
* current. See iftrip/acnet.py.
{%- else %}
* Reference: COPY DECK with ngspice's node 0 at the block's VSS (v_x = {{ v_x_abs }} V), the
* reference the bench does not use (see iftrip/acnet.py); for a test only.
{%- endif %}
.lib cornerMOSlv.lib mos_{{ mos }}
.lib cornerCAP.lib {{ cap }}
.temp {{ temp }}
.option gmin={{ gmin }}
{%- if options %}
.option {{ options }}
{%- endif %}
VDD VDD 0 {{ vdd_rel }}
VIN IN 0 DC {{ x_level }} AC 1
* feedback network: top plates on X, as in the block
XCIN X IN cap_cmim w={{ cunit }}u l={{ cunit }}u m={{ nin }}
XCF X OUT cap_cmim w={{ cunit }}u l={{ cunit }}u m={{ nf }}
* pseudo-resistor across Cf: a chain of {{ pairs }} back-to-back pairs of diode-connected PMOS,
* bodies at VDD, as in the block (X -A0- RM0 -B0- RJ1 -A1- RM1 ... -B{{ pairs - 1 }}- OUT)
{%- for k in range(pairs) %}
XMRA{{ k }} RM{{ k }} RM{{ k }} {{ "X" if k == 0 else "RJ" ~ k }} VDD sg13_lv_pmos w={{ pres_w }}u l={{ pres_l }}u ng=1 m=1
XMRB{{ k }} RM{{ k }} RM{{ k }} {{ "OUT" if k == pairs - 1 else "RJ" ~ (k + 1) }} VDD sg13_lv_pmos w={{ pres_w }}u l={{ pres_l }}u ng=1 m=1
{%- endfor %}
{%- if method == "feed" %}
* DC feeds: each chain node and X held at the analysis' solution (the source at the node's
* voltage in this deck's reference, the inductor a short at DC and an open in AC)
VFX FX 0 DC {{ x_level }}
LFX FX X {{ feed_l }}
{%- for n in range(chain | length) %}
VF{{ chain[n] }} F{{ chain[n] }} 0 DC {{ nodeset[n] }}
LF{{ chain[n] }} F{{ chain[n] }} {{ chain[n] }} {{ feed_l }}
{%- endfor %}
{%- else %}
* the chain's floating nodes start ngspice's operating point at the analysis' solution
* (iftrip.prchain; ngspice alone does not find these femtoampere nodes)
.nodeset {% for k in range(pairs) %}v(RM{{ k }})={{ nodeset[2 * k] }} {% if k < pairs - 1 %}v(RJ{{ k + 1 }})={{ nodeset[2 * k + 1] }} {% endif %}{% endfor %}
{%- endif %}
* the analysis' leakage of the OTA's devices, as a current into X
IDEV 0 X DC {{ i_dev }}
* ideal amplifier: OUT = gain * (REF - X), REF at v_x ({{ x_level }} V in this deck's reference)
VREF REF 0 {{ x_level }}
{%- if method == "feed" %}
* its output offset to the analysis' v_out_cm at DC (X and REF both at v_x there)
VOB OB 0 DC {{ v_out_rel }}
EAMP OUT OB REF X {{ amp_gain }}
{%- else %}
EAMP OUT 0 REF X {{ amp_gain }}
{%- endif %}
.control
op
echo "acnet_op: v_out=$&v(out) v_x=$&v(x) v_rmp=$&v(rm0)"
{%- if method == "feed" %}
* the feeds' currents (into each source's + terminal: the current the network pushes into the
* node beyond what it carries away)
echo "acnet_feed: X=$&i(vfx){% for n in chain %} {{ n }}=$&i(vf{{ n | lower }}){% endfor %}"
{%- endif %}
ac dec {{ points_per_decade }} {{ fmin }} {{ fmax }}
let gdb = db(v(out)/v(in))
wrdata {{ grid_file }} gdb
{%- for f in spot_hz %}
ac lin 1 {{ f }} {{ f }}
let n0 = length(frequency)
let f0 = mean(real(frequency))
let g0 = mean(db(v(out)/v(in)))
echo "acnet_spot: n=$&n0 f=$&f0 db=$&g0"
{%- endfor %}
.endc
.end
