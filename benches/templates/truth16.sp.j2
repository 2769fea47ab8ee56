* 16-state test of the output and common-mode stages (Amplifier brief, Acceptance)
* rendered by tests/test_truth16.py; ideal sources force the digital inputs of the
* truth table (IN+ = SP, IN- = SM and their complements) and the analog outputs,
* whose sense inverters make OUT+ and OUT-; the test reads which devices conduct.
.lib cornerMOSlv.lib mos_{{ mos }}
.lib cornerCAP.lib {{ cap }}
.include {{ netlist }}
.temp {{ temp }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
VINP INP 0 {{ vdd / 2 }}
VINN INN 0 {{ vdd / 2 }}
XA {{ ports | join(" ") }} {{ cell }}
* forced nodes
VSP XA.SP 0 0
VSPB XA.SPB 0 {{ vdd }}
VSM XA.SM 0 0
VSMB XA.SMB 0 {{ vdd }}
VOP OUTP 0 {{ vlow }}
VON OUTN 0 {{ vlow }}
VXP XA.XP 0 {{ vx }}
VXN XA.XN 0 {{ vx }}
VPDA XA.PDA 0 {{ vdd / 2 }}
{%- if chain is defined %}
* the pseudo-resistor chains' floating nodes held at the inputs' voltage: ngspice's operating
* point does not find these femtoampere nodes of a six-pair chain (every stepping method
* failed); the table reads the output networks' currents, nanoamperes and up, which the
* chains' currents do not reach
{%- for k, v in chain.items() %}
VCH{{ loop.index }} {{ k }} 0 {{ v }}
{%- endfor %}
{%- endif %}
.control
{% for s in states %}
alter VSP dc={{ vdd if s[0] else 0 }}
alter VSPB dc={{ 0 if s[0] else vdd }}
alter VSM dc={{ vdd if s[1] else 0 }}
alter VSMB dc={{ 0 if s[1] else vdd }}
alter VOP dc={{ vhigh if s[2] else vlow }}
alter VON dc={{ vhigh if s[3] else vlow }}
op
echo "state {{ s[0] }}{{ s[1] }}{{ s[2] }}{{ s[3] }} up_p=$&@n.xa.xmdpp1.nsg13_lv_pmos[ids] $&@n.xa.xmdpp3.nsg13_lv_pmos[ids] dn_p=$&@n.xa.xmdpn1.nsg13_lv_nmos[ids] $&@n.xa.xmdpn3.nsg13_lv_nmos[ids] up_n=$&@n.xa.xmdnp1.nsg13_lv_pmos[ids] $&@n.xa.xmdnp3.nsg13_lv_pmos[ids] dn_n=$&@n.xa.xmdnn1.nsg13_lv_nmos[ids] $&@n.xa.xmdnn3.nsg13_lv_nmos[ids] pda_dn=$&@n.xa.xmnc2.nsg13_lv_nmos[ids] pda_up=$&@n.xa.xmpc2.nsg13_lv_pmos[ids]"
{% endfor %}
.endc
.end
