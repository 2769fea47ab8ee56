# The OTA inputs' DC operating point and the gain at 5 Hz: the ways out, and the one taken

This note compares ways to give the OTA input nodes XP and XN a DC operating point that
the block sets itself at every corner, and to keep the gain row at the THD row's 5 Hz.
It weighs each one with numbers and says why the chosen one won.

Every figure below comes from one of these runs on 18 December 2026:
- the analysis and the pairs runs on the tree of commit 8124592, which adds this note (the
  analysis gave the same figures on every later build);
- the benches from the main job at commit d82dc29.

- **design**: the main job, `make` (`make lowfreq` for the analysis, `make acnet`,
  `make drift`). That is the low-frequency analysis (`iftrip.lowfreq`) at the 15
  MOS-corner and temperature points with every CAP corner (45 points), on the design's
  netlist with a six-pair pseudo-resistor.
- **pairs N**: `bash design/options/run_pairs.sh 1 2 4 8`. This is the same analysis on
  the same netlist with `pres.pairs` set to N and nothing else changed. Pairs 1 is the
  spine's pseudo-resistor. Those logs (`build/options/pairs<N>/lowfreq.log`) hold the
  tables quoted here.
- **spine**: the closing note of the work that measured the spine's low frequencies:
  `make lowfreq` at commit 0e3bd4c, whose pseudo-resistor solution method was replaced
  here. The pairs 1 run reproduces its figures: the gain at 5 Hz at ff/cap_bcs/70C is
  17.48 dB against 17.26 dB, and the operating points agree to 0.2 mV.
- **layout**: `make layout` (`layout/gen_layout.py`), its JSON sidecar. Area is given at
  the commits named.

No random draw enters any of these.

## What the spine's analysis says the problem is

1. **The inputs' operating point is the gate-leakage balance.**
   - At every point, the inputs settle where the gate tunnelling into XP of the PMOS
     devices equals that out of it of the NMOS devices: 175 to 264 mV.
   - The pseudo-resistor's current is a small correction. The op moves by under 8 mV
     between one pair and six.
   - The devices' leakage acts as a conductance to that balance voltage: 4.6 pS (ss/0C) to
     220 pS (ff/70C), the slope of the net device current at the operating point. That is
     tens to thousands of times the pseudo-resistor's.
   - So the op exists and lies inside the working input range at all 15 points, with or
     without a change to the pseudo-resistor.
   - The spine's layout also drew an antenna diode on each input, in no netlist, which
     the kit's dantenna model says leaks 16 to 136 pA. That would have pulled the op out
     of range at 10 of 15 points.
2. **The lower corner at the hot corners is the pseudo-resistor's own conductance, not the
   leakage it carries.**
   - At ff/70C the spine's pair has 106 GΩ at zero bias (spine) and 146 GΩ at its operating
     point (pairs 1).
   - With Cf = 88 fF (cap_bcs) that is 12.4 Hz, and the gain at 5 Hz is 17.48 dB.
   - Removing all leakage would not help: 106 GΩ alone gives a lower corner near 17 Hz.
   - The devices are already at the model's longest L (10 µm) and smallest W (0.15 µm).
3. **Where the gate current comes from.**
   - The MCswap current devices on XP (XMPCA, XMNCA) carry 78 % of the summed gate-current
     magnitudes at ff/70C: 9.3 of 12 pA. Their sources sit at the rails, so their whole
     gate sees the full bias.
   - The Muller input devices carry 10 to 17 %, and the output drivers' current devices
     the rest.
   - The added noise (gate shot noise of those currents) is 43 to 342 µVrms. That is far
     above the noise row's 5 µVrms at every point, with any of the options below.

## The options, with numbers

Worst corner: ff/cap_bcs/70C for the lower corner and the gain; ff/cap_typ/70C for the
noise. Power: none of these options draws static supply current. A pseudo-resistor chain
and the feedback capacitors carry only leakage.

| option | leakage on XP (worst) | lower corner (worst) | gain at 5 Hz (worst) | offset | noise (worst) | area | verdict |
|---|---|---|---|---|---|---|---|
| spine: one back-to-back pair (pairs 1) | 12 pA summed, 0.20 pA net into the pair | 12.4 Hz | 17.48 dB | — | 384 µVrms | 11 912 µm² (0e3bd4c, with the two antenna diodes) | misses the gain row at 3 of 45 points |
| less gate area on XP (MCswap and driver current devices off XP, Muller devices smaller) | down to about 2 pA summed (Muller devices alone) | unchanged: set by the pseudo-resistor's own conductance (item 2 above) | unchanged | op moves to a new balance point, to be re-centred; smaller Muller devices raise σVt as 1/√(WL) | leakage noise down by up to √(12/2) ≈ 2.4; 1/f noise of smaller input devices up as 1/(WL) | smaller | does not move the lower corner; needs a bias for the current devices (none exists on this block) |
| a diode-connected device oriented with the leakage | — | estimate R = n U_T / I (n = 1.3): 0.2 pA at ff/70C gives about 0.2 TΩ, 9.5 Hz | about 19 dB | one-sided: fails when the leakage changes sign (it does: the net device current at the operating point is −0.10 to +0.20 pA over the corners, pairs 1) | — | as spine | lost: not enough resistance hot, no path the other way |
| gate-biased PMOS pseudo-resistor (gate above source by ΔV) | — | estimate: resistance × e^(ΔV / n U_T) (n = 1.3): ΔV = 0.28 V (gate at VDD) gives about ×1500 at 70 °C, ×9 000 at 0 °C | in row | no DC path for mismatch currents: at the cold corners R reaches 1e18 Ω, so the outputs integrate any leakage difference between XP and XN | — | as spine plus a bias | lost: a bias that tracks the inputs' balance point (175 to 264 mV over corners) within about ±20 mV would need a replica or a current reference; at a fixed ΔV the DC path is lost |
| balance PMOS against NMOS gate current | it is already the balance (item 1) | unchanged | unchanged | the balance point sits 22 to 63 mV above the Muller trip point over the corners (design); moving it onto the trip point needs the NMOS share of gate current up about 3× (estimate: the net current's slope over the summed current, about 27/V at ff/70C, spine) | — | — | kept as a later refinement (THD): does not move the lower corner |
| larger Cf, Cin/Cf = 20 kept | — | ∝ 1/Cf: ×1.4 (unit side 8 → 9.5 µm) gives 8.9 Hz (estimate from pairs 1) | about 20 dB | — | leakage noise referred to the input ∝ 1/Cin: ÷1.4 | about +1 100 µm² of MIM plus spacing; ×2 would pass the area row | lost: not enough within the area row |
| leakage cancellation by replica devices | cancels the mean, not the mismatch | unchanged | unchanged | adds the replica's mismatch | adds the replica's shot noise | + replica devices | lost: does not move the lower corner |
| reset of the feedback capacitors during auto-zero | — | unchanged between resets | unchanged | resets the integrated mismatch at each auto-zero | — | switches | later, with the sequencer: it does not move the lower corner |
| **chain of N back-to-back pairs (chosen, N = 6)** | 12 pA summed; the chain's body current adds 0.56 pA into XP at ff/70C | N = 2: 6.65 Hz; N = 4: 2.62 Hz; **N = 6: 1.24 Hz**; N = 8: 0.59 Hz | N = 2: 21.60 dB; N = 4: 24.97 dB; **N = 6: 25.76 dB**; N = 8: 25.96 dB | the chain's body current shifts the op by +3 mV (ff/70C) to +7 mV (sf/70C); a 10 % mismatch of it between the two chains is an input offset of about 0.25 mV (ff/70C) to 0.7 mV (sf/70C) (estimate: that current over the gate-leakage conductance) | the pseudo-resistor's noise at ff/70C: 69 µVrms (N = 6) against 60 (N = 1); total 387 against 384 | 13 831 µm² with N = 6 (no antenna diode), +1 919 µm² on the spine; area row 15 000 µm² | **in the gain row at all 45 points** |

Why the chain works, and what it costs:

- **How it works.** The hot-corner resistance of a diode-connected lv PMOS is set by its
  zero-bias current, and L is at the model's limit. N pairs in series multiply the
  resistance by N where the pair's currents are picoamperes (70 °C, ff and sf).
- **Where it saturates.** At tt/70C, ss/70C and fs/70C the chain is saturated by its
  devices' own body (junction) current. Its internal nodes float above both ends and it
  pushes that current into the input, 0.09 to 0.23 pA.
  - Its small-signal conductance there is below what the analysis resolves. The analysis'
    device table resolves a current only to 1e-15 A (ngspice's abstol over the table
    device's multiplier; `benches/lowfreq.yaml`), so over its ±1 mV difference it resolves
    no conductance under 5e-13 S: the resistance is at least 2 TΩ and the lower corner at
    most 0.82 Hz (cap_typ), bounds, not figures. The AC bench of the network, which
    linearises the chain at the analysis' solution, puts the lower corner at 1.3e-5 Hz
    (ss/cap_wcs/70C) to 0.38 Hz (ff/cap_bcs/27C) at the points where the analysis gives
    only a bound (`make acnet`, on the tree of the commit that adds this paragraph).
  - The one pair of the spine was saturated the same way at ss/70C and fs/70C.
  - There the inputs' operating point is held by the gate-leakage conductance alone, as
    everywhere.
- **Verification cost.** The chain has 22 floating femtoampere nodes.
  - ngspice's own operating point does not find them: the start check of the analysis'
    probe runs failed at 7 of 15 points until the benches set them. They now start on the line from the
    inputs to the outputs (`iftrip.bench.chain_ic`).
  - The analysis solves them by shooting on a table of one device with every node driven
    (`iftrip/prchain.py`). It was checked three ways:
    - against the earlier middle-node method with one pair, at five points;
    - against analytic devices;
    - against ngspice's operating point of a whole six-pair chain at ff/70C, where its
      currents are picoamperes (`tests/test_prchain.py`).
  - The AC bench of the network decides all 45 points. ngspice's own operating point of
    the chain failed or put the output millivolts off wherever the lower corner lies
    below the band, so the bench holds every node of the chain at the analysis' solution
    through DC feeds and linearises the network there; the feeds' currents are the
    analysis' KCL misses (at most 0.78 of their tolerance, ff/27C). Where the lower corner
    reaches the band (ff/70C, 3 points) ngspice's own operating point is run and judged
    as well.
- **Device count.** From 74 MOS to 94 MOS.

## Attempts, and why six pairs

All are the analysis above (the pairs N runs); the gain at 5 Hz is the least over the 45
points, always at ff/cap_bcs/70C:

1. One pair (the spine): 17.48 dB; 3 points out of the gain row.
2. Two pairs: 21.60 dB; 3 points out of the row.
3. Four pairs: 24.97 dB; in the row at all 45 points, 0.47 dB above its lower limit.

Six pairs, the design, give 25.76 dB (1.26 dB of margin), and eight pairs 25.96 dB.

- **Why not four.** Four pairs' 0.47 dB is less than what the analysis leaves out:
  - the real OTA's finite loop gain: the step bench's gain at ff/cap_bcs/70C is 25.95 dB on
    the schematic and 25.82 dB extracted, up to 0.20 dB under the ideal 26.02 dB;
  - the network's peaking, which the AC bench sees and the analysis' formula does not:
    +0.19 dB at 5 Hz at that point (`make acnet`).
  - That is too little to stand on.
- **Why not eight.** Eight pairs add 8 devices and 8 floating nodes. They saturate the
  chain at one more hot corner (sf/70C: its conductance is not resolved, against
  3.7e-14 S with six pairs), where the DC path for mismatch currents is then lost too.

## The acceptance figures (design, main job)

**Step bench, side by side with the spine.** The spine's figures are from the main job at
commit 0e3bd4c, run at the start of this session, with the inputs started at the trip
point. The design's are from the main job at commit d82dc29 (`make`, `JOBS=4`; the same
sources as this note's commit but for the documents), with the inputs started at the
drift bench's slow steady state. The limits are the specification's: gain 26 ± 1.5 dB,
bandwidth ≥ 20 Hz, power ≤ 500 nW.

| source | corner | spine: gain / f3dB / power | design: inputs start at | design: gain / f3dB / power |
|---|---|---|---|---|
| schematic | tt/cap_typ/27C | 26.00 dB / 5862 Hz / 26.58 nW | 214.2 mV | 25.95 dB / 1473 Hz / 24.92 nW |
| schematic | ss/cap_wcs/0C | 25.93 dB / 370 Hz / 1.90 nW | 223.7 mV | 25.72 dB / 292 Hz / 1.53 nW |
| schematic | ff/cap_bcs/70C | 25.97 dB / 24045 Hz / 199.02 nW | 215.0 mV | 25.95 dB / 7792 Hz / 196.69 nW |
| extracted | tt/cap_typ/27C | 25.95 dB / 1314 Hz / 21.81 nW | 216.0 mV | 25.90 dB / 628 Hz / 20.35 nW |
| extracted | ss/cap_wcs/0C | 25.84 dB / 136 Hz / 1.65 nW | 222.8 mV | 25.97 dB / 62 Hz / 1.38 nW |
| extracted | ff/cap_bcs/70C | 25.82 dB / 6085 Hz / 186.10 nW | 212.7 mV | 25.81 dB / 3128 Hz / 189.08 nW |

- The gain, bandwidth and power rows hold at every point.
- The bandwidth is lower from the slow state, 32 to 40 mV above the Muller trip point,
  than from the trip point: by a factor of 1.3 to 4.
- On the schematic at tt/27C and ff/70C and extracted at ff/70C, the step bench needed
  its longer run after the step
  (benches/settings.yaml, post_periods_longer): from the slow state the power after the
  step settles more slowly.

**Low-frequency analysis.** At all 45 points:
- the inputs have an operating point inside the working range;
- the gain at 5 Hz lies in the gain row, least 25.76 dB at ff/cap_bcs/70C.

The AC bench of the network confirms the analysis at all 45 points (`make acnet`, on the
tree of the commit that adds this sentence): f_low within 2.2 % where the analysis
resolves it (ff/70C) and under the analysis' bound elsewhere (at most 0.42 of it), every
gain inside the analysis' value or range widened by 0.3 dB and by the network's own
peaking, which reaches 0.41 dB (sf/cap_bcs/0C) with six pairs.

**Drift from the slow steady state.** This is `make drift`, the short form at the CI
corners.
- The slow state is the run nearest zero drift among up to three steps from the
  analysis' operating point. The analysis' operating point lies 6 to 11 mV above the
  running block's zero.
- Extrapolated over 200 ms, the bounds are:
  - the differential output under 2 mV (1 % of 200 mVpp);
  - the input common mode under 5 mV.
- They hold at ss/cap_wcs/0C on the schematic and miss elsewhere:
  - schematic tt/27C: differential output −5.9 mV;
  - schematic ff/70C: input common mode +22.5 mV and differential output −6.8 mV;
  - extracted tt/27C: input common mode +5.7 mV and differential output +14.8 mV;
  - extracted ss/0C: differential output +12.4 mV;
  - extracted ff/70C: differential output +123 mV.
  - The report and the unmet list give each figure.
- Two causes.
  - At the hot corners the inputs relax with a time constant of 3 to 6 ms, so a
    200 ms straight-line extrapolation needs the state within about 0.1 mV of the zero.
    The short runs (48 oscillation periods) resolve it to a few tenths of a millivolt,
    and at tt/27C on the extracted netlist the output common mode's bursts of ACM make
    the input's rate over 48 periods noisy.
  - The differential output was not brought to its own slow state: only the common mode
    was sought.
- The output's differential DC level at the hot corners is set by the OTA's input offset
  times 1 + g_leak R_pr. That is the gate-leakage conductance at the inputs times the
  chain's resistance, about 320 at ff/70C with six pairs against about 32 with one
  (estimate: the spine's 220 pS times 1.46 TΩ and 146 GΩ).
  - A longer chain thus trades the lower corner against the output's DC offset. Auto-zero
    (which nulls the input offset) and less gate area on the inputs (which lowers g_leak)
    are the levers. Neither is built here.
- These misses stand in the unmet list.

## What the design change does not fix, and where it stands

- **Noise.** The noise that leakage and the pseudo-resistor add (43 to 387 µVrms, design) is above the
  noise row at every point. It stays in the unmet list.
  - With lv devices' 2 nm oxide, the gate shot noise of the devices on XP is the floor.
  - Taking the MCswap current devices off XP would lower it by about 2 (item 3).
- **Op against the Muller trip point.** The inputs' operating point sits 22 to 63 mV
  above the Muller trip point (design: 22 to 63 mV). The design notes saw THD follow that distance (about 4 %
  at 0.25 V against 0.2 % at the trip point, ss/0C).
  - The bandwidth from the slow steady state is lower than from the trip point:
    extracted ss/cap_wcs/0C 55 Hz (limit 20 Hz).
  - `make lowfreq-long` measured the THD at 5 Hz from the drift bench's slow state at
    ss/cap_wcs/0C, the cheapest CI corner (inputs at 223.7 mV, 40 mV above the trip point;
    run of 18 December 2026 on this design, `reports/longsine.md`):
    - 1.38 % THD, with the gain at 5 Hz 25.79 dB;
    - a start 10 mV lower gave 1.37 % and 25.86 dB;
    - tighter settings gave 1.37 % and 25.84 dB.
    - It does not gate the THD row (3 %), which needs its own bench at every corner.
- **The gain at 0.5 Hz.** At ff/70C it is about 17.5 dB, the band's lower edge. The gate
  judges 5 Hz (the THD row's frequency); the 0.5 Hz figure is in the report for each point.
- **Mismatch.** The leakage difference between XP and XN has no DC path wherever the chain
  is saturated (hot and slow corners) or above 100 TΩ (cold corners).
  - The outputs then integrate it until the gate leakage of the output drivers' current
    devices or the chain's saturation stops them.
  - The simulations here have no mismatch. The offset budget of the hand-analysis issue
    has to size it.
