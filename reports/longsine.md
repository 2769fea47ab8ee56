# Long 5 Hz sine at the THD row's output level, from the slow steady state

Written by `python -m iftrip.longsine --spec spec/amplifier.yaml --netlist build/netlist/iftrip_amp.spice --lowfreq build/lowfreq/lowfreq.json --sim build/sim/schematic.json --out build/sim/longsine.json --report reports/longsine.md` (`make lowfreq-long`; review time, not in CI). Runs started 2026-12-18T04:23:48, ended 2026-12-18T05:04:17 (40 min in all), commit 0e3bd4cf7673 (with uncommitted changes).

**Verdict: fail: start state |A - B|: thd_pp 0.3532 beyond 0.25.** This bench does not gate the THD row; the row (THD ≤ 3% at 200 mVpp differential output and 5 Hz, limit 3 % from `spec/amplifier.yaml`) stays as the unmet list has it.

## Conditions

- Signal: 5 Hz, 5.0119 mV peak differential input (the THD row's 200 mVpp differential output divided by the gain row's nominal 26 dB), half on each input in antiphase about 0.25 V.
- Corner: ss/cap_wcs/0C (slow_cold), the longest measured oscillation period among the CI corners (415.0 us against tt/cap_typ/27C 22.50 us, ff/cap_bcs/70C 2.92 us): the fewest time steps per simulated second, the cheapest corner for a 0.2 s-period sine (`build/sim/schematic.json`).
- Netlist: `/work/main/build/netlist/iftrip_amp.spice` (sha256 cfc45ff2d86d), copied into `/work/main/build/runs/longsine_ss_cap_wcs_0C_netlist/iftrip_amp.spice` before the probe; every run includes the copy.
- Start: every net from the probe run's end (step bench's production settings, period 415.03 us, x_cm 234.6 mV), XP = XN set to the analysis' slow steady state 234.5 mV (ss/0C, `build/lowfreq/lowfreq.json`, commit 0e3bd4cf7673 (with uncommitted changes)); pseudo-resistor nodes from its `op.pr_nodes`: RMP0 248.0 mV, RJP1 262.0 mV, RMP1 274.1 mV, RJP2 281.4 mV, RMP2 286.1 mV, RJP3 287.7 mV, RMP3 286.4 mV, RJP4 274.8 mV, RMP4 261.4 mV, RJP5 238.6 mV, RMP5 215.7 mV, RMN0 248.0 mV, RJN1 262.0 mV, RMN1 274.1 mV, RJN2 281.4 mV, RMN2 286.1 mV, RJN3 287.7 mV, RMN3 286.4 mV, RJN4 274.8 mV, RMN4 261.4 mV, RJN5 238.6 mV, RMN5 215.7 mV. Working input range 118.1-249.7 mV.
- Run B starts with XP and XN moved together by -40 mV, to 194.5 mV.
- Window: 2 sine period(s) of settling, then 1 whole period(s) measured (0.6 s simulated per run); gmin 1e-16; max step probe period / 250 / the settings' divisor.
- Figures: least-squares projection of the differential input and output over the measured whole sine periods onto a constant, a straight line (the slow drift) and harmonics 1..10; gain = |Y1/X1|, THD from harmonics 2..10. The OTA's kHz oscillation ripple is not locked to the sine and averages out over whole sine periods (its rms residual is in the JSON).

## Results

| run | start XP = XN | settings | gain | phase | output (fundamental) | THD | THD without the drift term | x_cm in the window (first / last tenth) | f_osc | power | wall time (projected) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 234.5 mV | production: limited build, `method=gear maxord=2 reltol=1e-3 abstol=1e-14 chgtol=1e-18 gmin=1e-16`, max step 1660 ns | 25.775 dB | -7.3 deg | 194.9 mVpp | 1.603 % | 1.926 % | 229.4 mV (229.3 / 229.2) | 2.83 kHz | 0.92 nW | 913 s (946 s) |
| B | 194.5 mV | production: limited build, `method=gear maxord=2 reltol=1e-3 abstol=1e-14 chgtol=1e-18 gmin=1e-16`, max step 1660 ns | 25.871 dB | -5.9 deg | 197.0 mVpp | 1.249 % | 1.222 % | 214.6 mV (211.6 / 217.1) | 4.18 kHz | 1.10 nW | 1337 s (946 s) |
| C | 234.5 mV | reference: kit build, `method=gear maxord=2 reltol=2e-4 abstol=1e-15 chgtol=1e-19 gmin=1e-16`, max step 664 ns | 25.788 dB | -7.2 deg | 195.2 mVpp | 1.469 % | 1.463 % | 228.6 mV (228.6 / 228.2) | 2.88 kHz | 0.93 nW | 2404 s (2213 s) |

Each whole sine period of each run (the settling periods included; recorded, not gated):

| run | period | gain | phase | THD | x_cm | output common mode |
|---|---|---|---|---|---|---|
| A | 1 (0-0.2 s) | 25.569 dB | -7.6 deg | 2.638 % | 233.3 mV | 207.8 mV |
| A | 2 (0.2-0.4 s) | 25.859 dB | -7.5 deg | 1.415 % | 230.9 mV | 208.1 mV |
| A | 3 (0.4-0.6 s) | 25.775 dB | -7.3 deg | 1.603 % | 229.4 mV | 208.8 mV |
| B | 1 (0-0.2 s) | 25.809 dB | -4.3 deg | 1.014 % | 199.0 mV | 179.5 mV |
| B | 2 (0.2-0.4 s) | 25.841 dB | -5.4 deg | 1.005 % | 207.6 mV | 188.9 mV |
| B | 3 (0.4-0.6 s) | 25.871 dB | -5.9 deg | 1.249 % | 214.6 mV | 205.1 mV |
| C | 1 (0-0.2 s) | 25.562 dB | -7.1 deg | 2.843 % | 233.1 mV | 208.5 mV |
| C | 2 (0.2-0.4 s) | 25.846 dB | -7.7 deg | 1.281 % | 230.3 mV | 208.6 mV |
| C | 3 (0.4-0.6 s) | 25.788 dB | -7.2 deg | 1.469 % | 228.6 mV | 209.5 mV |

- Settings error |A - C|: gain 0.013 dB (tolerance 0.1), THD 0.133 percentage points (tolerance 0.25): within.
- Start-state error |A - B|: gain 0.096 dB (tolerance 0.1), THD 0.353 percentage points (tolerance 0.25): MISSED.

## Cost

Trials of the same deck (4.98 ms simulated each) before the runs: production 1.58 s per simulated ms (projected 15.8 min); reference 3.69 s per simulated ms (projected 36.9 min). Limit per run 90 min; run C used `reference`.

## Notes

- lowfreq file /work/main/build/lowfreq/lowfreq.json changed during the runs (the runs used the copy and values read at the start)
- sim file /work/main/build/sim/schematic.json changed during the runs (the runs used the copy and values read at the start)
