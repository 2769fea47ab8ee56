* {{ title }}
* differential step bench (short form): rendered by iftrip/bench.py from benches/templates/step.sp.j2
* corner {{ mos }}/{{ cap }}/{{ temp }}C, source {{ source }}; ideal sources and loads live here only
.lib cornerMOSlv.lib mos_{{ mos }}
.lib cornerCAP.lib {{ cap }}
.include {{ netlist }}
.temp {{ temp }}
.options {{ options }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
* inputs: common mode {{ vin_cm }} V, differential step of {{ vstep }} V at {{ tstep }} s
VINP INP 0 PWL(0 {{ vin_cm }} {{ tstep }} {{ vin_cm }} {{ tstep + trise }} {{ vin_cm + vstep / 2 }})
VINN INN 0 PWL(0 {{ vin_cm }} {{ tstep }} {{ vin_cm }} {{ tstep + trise }} {{ vin_cm - vstep / 2 }})
XA {{ ports | join(" ") }} {{ cell }}
CLP OUTP 0 {{ cload }}
CLN OUTN 0 {{ cload }}
{% if ic_nodes %}
* initial state: every net of the block where the probe run ended (the probe ran this circuit
* with zero input from the start state below), so the step run continues the probe's state
.ic {% for k, v in ic_nodes.items() %}v({{ k }})={{ v }} {% endfor %}
{% else %}
* initial state: outputs at common mode {{ v_out }} V and OTA inputs at {{ v_x }} V, each pair split
* by the differential offset vos ({{ vos }} V); the probe run starts here with vos = 0, the outputs
* at the higher of the Muller and high-trip sense trip points and the inputs at the slow steady
* state of the low-frequency analysis (or with the outputs, for that analysis' own probes); the
* loop starts in its pull-up phase (MUL low, PD low)
.ic v(OUTP)={{ v_out + vos / 2 }} v(OUTN)={{ v_out - vos / 2 }} v(XA.XP)={{ v_x + vos / 2 }} v(XA.XN)={{ v_x - vos / 2 }} v(XA.MULP)=0 v(XA.MULN)=0 v(XA.SP)={{ vdd }} v(XA.SM)={{ vdd }} v(XA.SPB)=0 v(XA.SMB)=0 v(XA.PDA)={{ vdd }} v(XA.PD)=0
{% if chain is defined and chain %}
* the pseudo-resistor chains' floating nodes, on the line from the inputs to the outputs
.ic {% for k, v in chain.items() %}v({{ k }})={{ v }} {% endfor %}
{% endif %}
{% endif %}
.control
{% if save_all %}
save all
{% else %}
save v(OUTP) v(OUTN) v(XA.PD) i(VDD) i(VSS) v(XA.XP) v(XA.XN) v(XA.ACM) v(XA.CUB)
{% endif %}
tran {{ tprint }} {{ tstop }} 0 {{ maxstep }}
set filetype=binary
{% if save_all %}
write {{ outfile }}
{% else %}
write {{ outfile }} v(OUTP) v(OUTN) v(XA.PD) i(VDD) i(VSS) v(XA.XP) v(XA.XN) v(XA.ACM) v(XA.CUB)
{% endif %}
.endc
.end
