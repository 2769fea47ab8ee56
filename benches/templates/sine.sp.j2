* {{ title }}
* differential sine bench: an independent check of the step bench's bandwidth and power.
* Rendered by tests/test_figures.py. Ideal sources and loads live here only.
.lib cornerMOSlv.lib mos_{{ mos }}
.lib cornerCAP.lib {{ cap }}
.include {{ netlist }}
.temp {{ temp }}
.options {{ options }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
* differential sine of {{ vamp }} V peak per input side at {{ freq }} Hz
VINP INP 0 SIN({{ vin_cm }} {{ vamp }} {{ freq }} 0 0 0)
VINN INN 0 SIN({{ vin_cm }} {{ vamp }} {{ freq }} 0 0 180)
XA {{ ports | join(" ") }} {{ cell }}
CLP OUTP 0 {{ cload }}
CLN OUTN 0 {{ cload }}
* initial state: the step run's (outputs at {{ v_out }} V, OTA inputs at {{ v_x }} V)
.ic v(OUTP)={{ v_out }} v(OUTN)={{ v_out }} v(XA.XP)={{ v_x }} v(XA.XN)={{ v_x }} v(XA.MULP)=0 v(XA.MULN)=0 v(XA.SP)={{ vdd }} v(XA.SM)={{ vdd }} v(XA.SPB)=0 v(XA.SMB)=0 v(XA.PDA)={{ vdd }} v(XA.PD)=0
{% if chain is defined and chain %}
* the pseudo-resistor chains' floating nodes, on the line from the inputs to the outputs (iftrip.bench.chain_ic)
.ic {% for k, v in chain.items() %}v({{ k }})={{ v }} {% endfor %}
{% endif %}
.control
save v(OUTP) v(OUTN) v(XA.PD) i(VDD) v(INP) v(INN)
tran {{ tprint }} {{ tstop }} 0 {{ maxstep }}
set filetype=binary
write {{ outfile }} v(OUTP) v(OUTN) v(XA.PD) i(VDD) v(INP) v(INN)
.endc
.end
