* {{ title }}
* long 5 Hz sine bench: rendered by iftrip/longsine.py from benches/templates/longsine.sp.j2
* corner {{ mos }}/{{ cap }}/{{ temp }}C, run {{ run }}; ideal sources and loads live here only
.lib cornerMOSlv.lib mos_{{ mos }}
.lib cornerCAP.lib {{ cap }}
.include {{ netlist }}
.temp {{ temp }}
.options {{ options }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
* inputs: common mode {{ vin_cm }} V, differential sine of {{ vin_peak_diff }} V peak at {{ freq }} Hz,
* half on each side in antiphase (VINN's amplitude is negative), starting at t = 0 from zero
VINP INP 0 SIN({{ vin_cm }} {{ vin_peak_diff / 2 }} {{ freq }} 0 0)
VINN INN 0 SIN({{ vin_cm }} {{ -vin_peak_diff / 2 }} {{ freq }} 0 0)
XA {{ ports | join(" ") }} {{ cell }}
CLP OUTP 0 {{ cload }}
CLN OUTN 0 {{ cload }}
* initial state: every net of the block from the probe run's end, with the OTA inputs (and the
* pseudo-resistor nodes the analysis gives) set to the start state of this run
.ic {% for k, v in ic_nodes.items() %}v({{ k }})={{ v }} {% endfor %}
.control
save v(OUTP) v(OUTN) v(INP) v(INN) v(XA.XP) v(XA.XN) v(XA.PD) i(VDD)
tran {{ tprint }} {{ tstop }} 0 {{ maxstep }}
set filetype=binary
write {{ outfile }} v(OUTP) v(OUTN) v(INP) v(INN) v(XA.XP) v(XA.XN) v(XA.PD) i(VDD)
.endc
.end
