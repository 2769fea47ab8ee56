# Slow steady state of the OTA inputs, and the step bench from it

Written by `python -m iftrip.report --spec spec/amplifier.yaml --slow-state tests/cases/slow_state/drift_schematic_full.json tests/cases/slow_state/drift_extracted_full.json --sim tests/cases/slow_state/schematic.json tests/cases/slow_state/extracted.json --out reports/slow_state.md` on 2026-12-18 at commit faf85d094771 (with uncommitted changes) from the drift bench's full form (`make drift-full`; not run in CI; each run's wall time below):
- schematic: `python -m iftrip.drift --spec spec/amplifier.yaml --netlist build/netlist/iftrip_amp.spice --source schematic --out build/sim/drift_schematic_full.json --form full --slow-step --lowfreq build/lowfreq/lowfreq.json --jobs 3` at commit 876a1328ae41, 1065 s.
- extracted: `python -m iftrip.drift --spec spec/amplifier.yaml --netlist build/signoff/pex/magic/iftrip_amp_pex.spice --source extracted --out build/sim/drift_extracted_full.json --form full --slow-step --lowfreq build/lowfreq/lowfreq.json --jobs 3` at commit 876a1328ae41, 1031 s.

Method: from the step bench's start state, only the two OTA inputs moved together by each of the common-mode offsets [-0.06, -0.03, 0.0, 0.03, 0.06] V; each run settles, then its drift rate of the input common mode is measured (gmin 1e-16). The zero of the rate against the mean input common mode (a least-squares quadratic over the bracketing pair and their neighbours; the straight line through the pair beside it) is the slow steady state; the bench fails when the sign change is not bracketed exactly once; where the quadratic's root leaves the bracket, the line's zero is taken. The working input range is the analysis' (`make lowfreq`).

| netlist | corner | slow state (fit; the line's zero) | working range | inside | f_osc there | drift rate against input CM (mV, mV/ms) |
|---|---|---|---|---|---|---|
| schematic | tt/cap_typ/27C | 213.7 mV (quadratic; 213.6 mV) | 102–259 mV | yes | 51.21 kHz | 124: +2.407, 153: +1.374, 182: +0.595, 212: +0.030, 241: -0.544 |
| schematic | ss/cap_wcs/0C | 227.9 mV (quadratic; 227.0 mV) | 118–250 mV | yes | 3.06 kHz | 136: +0.250, 164: +0.138, 193: +0.061, 223: +0.012, 251: -0.071 |
| schematic | ff/cap_bcs/70C | 215.2 mV (quadratic; 214.8 mV) | 65–292 mV | yes | 354.42 kHz | 122: +15.250, 151: +8.755, 181: +4.414, 212: +0.531, 241: -4.354 |
| extracted | tt/cap_typ/27C | 202.8 mV (quadratic; 203.9 mV) | 102–259 mV | yes | 26.71 kHz | 128: +2.326, 154: +1.417, 183: +0.504, 212: -0.198, 241: -0.466 |
| extracted | ss/cap_wcs/0C | 222.2 mV (line; 222.2 mV) | 118–250 mV | yes | 1.67 kHz | 141: +0.230, 166: +0.128, 194: +0.076, 223: -0.002, 249: -0.063 |
| extracted | ff/cap_bcs/70C | 211.0 mV (quadratic; 211.6 mV) | 65–292 mV | yes | 178.89 kHz | 127: +14.576, 154: +9.126, 183: +4.250, 212: -0.009, 240: -4.050 |

Step bench from the slow state (every net's value at the end of a settling run started at the zero; gmin 1e-16; windows as the step bench's), beside the step bench's figures from the trip-point start (`make sim`, `make postsim`, default gmin):

| netlist | corner | gain | -3 dB frequency | power | periods after the step | today's gain / f3dB / power |
|---|---|---|---|---|---|---|
| schematic | tt/cap_typ/27C | 25.95 dB | 1502 Hz | 25.01 nW | 160 (the 40-period run was undecided: power not settled: post-step windows 14.49 and 14.03 nW differ by 3.321% (limit 3.000%)) | 26.00 dB / 5862 Hz / 26.58 nW |
| schematic | ss/cap_wcs/0C | 25.78 dB | 328 Hz | 1.49 nW | 40 | 25.93 dB / 370 Hz / 1.90 nW |
| schematic | ff/cap_bcs/70C | 25.74 dB | 8670 Hz | 197.25 nW | 160 (the 40-period run was undecided: power not settled: post-step windows 143.6 and 139.2 nW differ by 3.157% (limit 3.000%)) | 25.97 dB / 24045 Hz / 199.02 nW |
| extracted | tt/cap_typ/27C | 25.88 dB | 757 Hz | 20.67 nW | 160 (the 40-period run was undecided: power not settled: post-step windows 15.43 and 14.98 nW differ by 3.043% (limit 3.000%)) | 25.95 dB / 1314 Hz / 21.80 nW |
| extracted | ss/cap_wcs/0C | 25.81 dB | 67 Hz | 1.29 nW | 40 | 25.84 dB / 136 Hz / 1.65 nW |
| extracted | ff/cap_bcs/70C | 25.26 dB | 3445 Hz | 181.47 nW | 160 (the 40-period run was undecided: power not settled: post-step windows 139.5 and 134.7 nW differ by 3.583% (limit 3.000%)) | 25.82 dB / 6086 Hz / 186.10 nW |

Full form (200 periods) against the short form, the second gmin and ngspice's default gmin (input common-mode drift, mV/ms):

| netlist | corner | full form | short form | second gmin (full) | default gmin (short) |
|---|---|---|---|---|---|
| schematic | tt/cap_typ/27C | +0.5880 | +0.6030 (tolerance 0.0982, holds) | +0.5880 | +0.6030 |
| schematic | ss/cap_wcs/0C | +0.0635 | +0.0664 (tolerance 0.0195, holds) | +0.0635 | +0.0664 |
| schematic | ff/cap_bcs/70C | +3.9030 | +3.8887 (tolerance 0.595, holds) | +3.9030 | +3.8887 |
| extracted | tt/cap_typ/27C | +0.5375 | +0.5556 (tolerance 0.0906, holds) | not run | not run |
| extracted | ss/cap_wcs/0C | +0.0577 | +0.0637 (tolerance 0.0187, holds) | not run | not run |
| extracted | ff/cap_bcs/70C | +3.9587 | +4.2616 (tolerance 0.604, holds) | not run | not run |

ngspice's default gmin (1e-12 S) changed the input common mode's drift rate by at most 0 mV/ms against gmin 1e-16 in these runs, which start from the .ic state of the probe's end; the design notes' gmin artifact (about 1 mV/ms) was measured from ngspice's own operating point.
