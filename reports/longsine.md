# Long 5 Hz sine at the THD row's output level, from the slow steady state

Written by `python -m iftrip.longsine --spec spec/amplifier.yaml --netlist build/netlist/iftrip_amp.spice --lowfreq build/lowfreq/lowfreq.json --sim build/sim/schematic.json --slow-state build/sim/drift_schematic.json --out build/sim/longsine.json --report reports/longsine.md` (`make lowfreq-long`; review time, not in CI). Runs started 2026-12-18T05:16:44, ended 2026-12-18T06:29:20 (73 min in all), commit 0e3bd4cf7673 (with uncommitted changes) (at the end: d82dc2951251).

**Verdict: pass.** This bench does not gate the THD row; the row (THD ≤ 3% at 200 mVpp differential output and 5 Hz, limit 3 % from `spec/amplifier.yaml`) stays as the unmet list has it.

## Conditions

- Signal: 5 Hz, 5.0119 mV peak differential input (the THD row's 200 mVpp differential output divided by the gain row's nominal 26 dB), half on each input in antiphase about 0.25 V.
- Corner: ss/cap_wcs/0C (slow_cold), the longest measured oscillation period among the CI corners (300.7 us against tt/cap_typ/27C 19.68 us, ff/cap_bcs/70C 2.78 us): the fewest time steps per simulated second, the cheapest corner for a 0.2 s-period sine (`build/sim/schematic.json`).
- Netlist: `build/netlist/iftrip_amp.spice` (sha256 cfc45ff2d86d), copied into `build/runs/longsine_ss_cap_wcs_0C_netlist/iftrip_amp.spice` before the probe; every run includes the copy.
- Start: every net from the probe run's end (step bench's production settings, period 300.74 us, x_cm 223.9 mV), XP = XN set to the analysis' slow steady state 223.7 mV (ss/0C, `build/lowfreq/lowfreq.json`, commit 0e3bd4cf7673 (with uncommitted changes)); the analysis gives no `op.pr_nodes`, so the pseudo-resistor nodes keep the probe's values. Working input range 118.1-249.7 mV.
- Run B starts with XP and XN moved together by -10 mV, to 213.7 mV.
- Window: 2 sine period(s) of settling, then 1 whole period(s) measured (0.6 s simulated per run); gmin 1e-16; max step probe period / 250 / the settings' divisor.
- Figures: least-squares projection of the differential input and output over the measured whole sine periods onto a constant, a straight line (the slow drift) and harmonics 1..10; gain = |Y1/X1|, THD from harmonics 2..10. The OTA's kHz oscillation ripple is not locked to the sine and averages out over whole sine periods (its rms residual is in the JSON).

## Results

| run | start XP = XN | settings | gain | phase | output (fundamental) | THD | THD without the drift term | x_cm in the window (first / last tenth) | f_osc | power | wall time (projected) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 223.7 mV | production: limited build, `method=gear maxord=2 reltol=1e-3 abstol=1e-14 chgtol=1e-18 gmin=1e-16`, max step 1203 ns | 25.785 dB | -7.3 deg | 195.1 mVpp | 1.378 % | 1.768 % | 226.1 mV (225.3 / 226.6) | 3.11 kHz | 0.96 nW | 2058 s (1671 s) |
| B | 213.7 mV | production: limited build, `method=gear maxord=2 reltol=1e-3 abstol=1e-14 chgtol=1e-18 gmin=1e-16`, max step 1203 ns | 25.858 dB | -6.4 deg | 196.8 mVpp | 1.365 % | 1.423 % | 222.7 mV (221.2 / 223.7) | 3.43 kHz | 1.00 nW | 1888 s (1671 s) |
| C | 223.7 mV | reference: kit build, `method=gear maxord=2 reltol=2e-4 abstol=1e-15 chgtol=1e-19 gmin=1e-16`, max step 481 ns | 25.841 dB | -6.9 deg | 196.4 mVpp | 1.372 % | 1.330 % | 225.4 mV (224.7 / 225.6) | 3.16 kHz | 0.97 nW | 4327 s (3203 s) |

Each whole sine period of each run (the settling periods included; recorded, not gated):

| run | period | gain | phase | THD | x_cm | output common mode |
|---|---|---|---|---|---|---|
| A | 1 (0-0.2 s) | 25.622 dB | -6.6 deg | 2.048 % | 225.0 mV | 210.5 mV |
| A | 2 (0.2-0.4 s) | 25.790 dB | -7.0 deg | 1.447 % | 225.7 mV | 210.0 mV |
| A | 3 (0.4-0.6 s) | 25.785 dB | -7.3 deg | 1.378 % | 226.1 mV | 210.4 mV |
| B | 1 (0-0.2 s) | 25.659 dB | -6.4 deg | 2.019 % | 216.7 mV | 206.8 mV |
| B | 2 (0.2-0.4 s) | 25.818 dB | -6.6 deg | 1.243 % | 220.3 mV | 208.9 mV |
| B | 3 (0.4-0.6 s) | 25.858 dB | -6.4 deg | 1.365 % | 222.7 mV | 209.5 mV |
| C | 1 (0-0.2 s) | 25.578 dB | -7.0 deg | 2.271 % | 224.9 mV | 210.7 mV |
| C | 2 (0.2-0.4 s) | 25.836 dB | -7.0 deg | 1.343 % | 225.2 mV | 210.0 mV |
| C | 3 (0.4-0.6 s) | 25.841 dB | -6.9 deg | 1.372 % | 225.4 mV | 209.8 mV |

- Settings error |A - C|: gain 0.056 dB (tolerance 0.1), THD 0.006 percentage points (tolerance 0.25): within.
- Start-state error |A - B|: gain 0.073 dB (tolerance 0.1), THD 0.013 percentage points (tolerance 0.25): within.

## Cost

Trials of the same deck (3.61 ms simulated each) before the runs: production 2.79 s per simulated ms (projected 27.9 min); reference 5.34 s per simulated ms (projected 53.4 min). Limit per run 90 min; run C used `reference`.

## Notes

- lowfreq file build/lowfreq/lowfreq.json changed during the runs (the runs used the copy and values read at the start)
- sim file build/sim/schematic.json changed during the runs (the runs used the copy and values read at the start)
- spec file spec/amplifier.yaml changed during the runs (the runs used the copy and values read at the start)
- the commit changed during the runs: 0e3bd4cf7673 (with uncommitted changes) at the start, d82dc2951251 at the end
