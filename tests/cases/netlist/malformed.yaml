# A parameter file whose YAML does not parse (an unclosed flow mapping).
cell: iftrip_amp
pins: [INP, INN, OUTP, OUTN, VDD, VSS]
mul_in:   {wn: 0.3, ln: 8, wp: 1.2, lp: 8
cunit: 8
