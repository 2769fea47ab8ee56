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
* initial state: outputs and OTA inputs at the Muller pair's trip point, split by the
* differential offset vos found by the probe run ({{ vos }} V), which is the DC state that the
* pseudo-resistors settle to (OTA inputs apart by the offset, outputs apart by the same);
* the loop starts in its pull-up phase (MUL low, PD low)
.ic v(OUTP)={{ vic + vos / 2 }} v(OUTN)={{ vic - vos / 2 }} v(XA.XP)={{ vic + vos / 2 }} v(XA.XN)={{ vic - vos / 2 }} v(XA.MULP)=0 v(XA.MULN)=0 v(XA.SP)={{ vdd }} v(XA.SM)={{ vdd }} v(XA.SPB)=0 v(XA.SMB)=0 v(XA.PDA)={{ vdd }} v(XA.PD)=0
.control
save v(OUTP) v(OUTN) v(XA.PD) i(VDD) i(VSS) v(XA.XP) v(XA.XN)
tran {{ tprint }} {{ tstop }} 0 {{ maxstep }}
set filetype=binary
write {{ outfile }} v(OUTP) v(OUTN) v(XA.PD) i(VDD) i(VSS) v(XA.XP) v(XA.XN)
.endc
.end
