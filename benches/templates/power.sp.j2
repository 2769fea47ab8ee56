* {{ title }}
* zero-input supply power, an independent check of the step bench's power figure (rendered by
* tests/test_figures.py): its own run, from the probe run's start state rather than the step
* run's, averaged by ngspice's own measure (INTEG of the supply current between two rising
* edges of PD) over periods {{ k0 }} to {{ k1 }}. Ideal sources and loads live here only.
.lib cornerMOSlv.lib mos_{{ mos }}
.lib cornerCAP.lib {{ cap }}
.include {{ netlist }}
.temp {{ temp }}
.options {{ options }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
VINP INP 0 {{ vin_cm }}
VINN INN 0 {{ vin_cm }}
XA {{ ports | join(" ") }} {{ cell }}
CLP OUTP 0 {{ cload }}
CLN OUTN 0 {{ cload }}
.ic v(OUTP)={{ v_start }} v(OUTN)={{ v_start }} v(XA.XP)={{ v_x }} v(XA.XN)={{ v_x }} v(XA.MULP)=0 v(XA.MULN)=0 v(XA.SP)={{ vdd }} v(XA.SM)={{ vdd }} v(XA.SPB)=0 v(XA.SMB)=0 v(XA.PDA)={{ vdd }} v(XA.PD)=0
{% if chain is defined and chain %}
* the pseudo-resistor chains' floating nodes, on the line from the inputs to the outputs (iftrip.bench.chain_ic)
.ic {% for k, v in chain.items() %}v({{ k }})={{ v }} {% endfor %}
{% endif %}
.control
save v(XA.PD) i(VDD)
tran {{ tprint }} {{ tstop }} 0 {{ maxstep }}
meas tran ta when v(xa.pd)={{ vdd / 2 }} rise={{ k0 }}
meas tran tb when v(xa.pd)={{ vdd / 2 }} rise={{ k1 }}
meas tran qdd integ i(vdd) from=$&ta to=$&tb
let pw = -qdd / (tb - ta) * {{ vdd }}
echo "power: p=$&pw ta=$&ta tb=$&tb"
.endc
.end
