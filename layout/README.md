# Layout generator (`layout/`)

`gen_layout.py` draws a whole analog block on IHP SG13G2 from a CDL netlist of one
subcircuit: every device from the kit's PCells (library `SG13_dev`: `nmos`, `pmos`,
`cmim`), all nets routed, tap strips, a p+ guard ring tied to VSS, pins on the block edge
and a prBoundary.  `check_guard_ring.py` is a layout rule script that fails unless a
closed p+ guard ring encloses every device.  The tests are in `tests/test_layout_gen.py`
with their small inputs in `tests/cases/layout/`.

## Running it

Both forms were run on the draft netlist on 17 December 2026 with generator commit
d5c6551 and drew the same geometry (the comparison is under "Results"):

```sh
export PDK=ihp-sg13g2
# inside KLayout (the kit's PCells load through KLAYOUT_PATH)
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/gen_layout.py \
    -rd netlist=tests/cases/amp_draft.cdl -rd cell=iftrip_amp -rd out=build/amp.gds \
    [-rd params=P.yaml]
# or with the Python that has the klayout module (the script loads SG13_dev itself)
$PYTHON_EXE layout/gen_layout.py --netlist tests/cases/amp_draft.cdl --cell iftrip_amp \
    --out build/amp.gds [--params P.yaml]
```

Output: the GDS and `<out>.json` (area, slices, pins, antenna diodes with the estimate
behind them, run time).  On any
input it cannot handle the generator prints `gen_layout: error: ...`, exits 2 and writes
nothing.  Optional parameters (YAML mapping): `vdd`, `vss` (net names; default: the
PMOS and NMOS bulk nets), `width_limits` (list of row-width limits in nm to try),
`max_aspect` (default 2), `antenna_diodes` (`auto` or `off`).  Option `--no-junction-nets
A,B` (command line): nets on which no antenna diode may be drawn; where the estimate of such
a net needs one, the generator fails (exit 2, no GDS) instead of drawing it.  The main job
passes the amplifier's OTA inputs, XP and XN (the Makefile's `NO_JUNCTION_NETS`).

Sign-off commands used by the tests (outputs in a run folder outside the repository):

```sh
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=X.gds \
    --run_dir=DIR --antenna --no_density --density_thr=1
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=X.gds \
    --netlist=X.cdl --run_dir=DIR --run_mode=deep
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ext.tcl
$PYTHON_EXE layout/check_guard_ring.py X.gds --net VSS
```

`--density_thr` sets the thread count of every deck of `run_drc.py`, not only density; its
default is all cores.  With 1 thread the draft took 30 to 40 s, with the default (8 here)
35 s (`run_drc.py` as above on the draft's layout, as recorded with generator commit
d5c6551 on 17 December 2026; not measured again).  `run_lvs.py` exits 0 on a mismatch:
the tests decide from the log's verdict line and also count the extracted devices and
compare the port names.

## Input it accepts

One `.SUBCKT` with only
`M<name> D G S B sg13_lv_nmos|sg13_lv_pmos W=.. L=..` (B of every NMOS on one net, the
ground; B of every PMOS on one net, the supply) and
`C<name> TOP BOT cap_cmim w=.. l=.. m=k` (TOP on TopMetal1, BOT on Metal5).
Continuation lines and comments are read.  Refused with a message: other device kinds or
models, MOS `m` or `ng` other than 1, W outside 0.15–10 um, L outside 0.13–20 um, sizes
off the 5 nm grid, cap w or l below 2.5 um or unit area above 5625 um² (MIM.g), a port
connected to nothing.

## How it places and routes

All coordinates are integers in nm on the 5 nm grid.

* **Bands.** From bottom to top: mirrored slices
  `VSS strip | NMOS row | channel | PMOS row | VDD strip | PMOS row | channel | NMOS row |
  VSS strip | ...`, then for the capacitors `channel | cap row | channel | cap row ...`.
  Devices keep netlist order and are cut into rows at a width limit; the limit (20 to
  160 um in 5 um steps) and the cap-array orientation are chosen to give the smallest
  bounding box with an aspect ratio up to 2.
* **Devices.** One PCell instance each, no diffusion sharing, all aligned on the Activ
  edge that faces the channel.  The gate gets a poly pad with a contact and Metal1 on the
  channel side.  A source/drain on the row's own supply (VDD in PMOS rows, VSS in NMOS
  rows) goes straight to the rail on Metal1; every other terminal gets a Via1 on a Metal1
  pad and a **Metal2 column** to the channel.  Columns sit on a 0.44 um slot grid; the
  row below a channel uses even slots and the row above uses odd slots, so columns from
  the two sides never meet.
* **Channels.** Each net has one **Metal3 track** per channel it reaches; nets whose
  extents do not overlap share a track (left-edge assignment).  Nets in several channels
  get a **Metal4 trunk** at a free even slot near their columns; a trunk that has to pass
  a cap row runs in a corridor left of the cap rows, so no trunk passes under a
  capacitor.
* **Track order.** The tracks of a channel are then ordered to shorten the stretches
  where Metal2 columns of two different nets run side by side: a column coming up from
  the row below and one coming down from the row above on the neighbouring slot (0.24 um
  apart) run together between their two tracks when the lower column's track lies
  higher; two columns from the same row two slots apart (0.68 um) run together up to the
  nearer track.  The overlaps (in tracks, the first kind weighted 3, the second 1) are
  summed per pair of nets and the sum of their squares is made small: a start sorted by
  wanted-below minus wanted-above, then single-track moves while the cost falls (at most
  20 passes).  This runs only on the chosen width limit, not during the width search.
* **Shields (VSS).** Coupling between signal nets is cut by grounded wires:
  * a **Metal3 shield track** between every two neighbouring tracks that both carry a
    signal net (a track holding only VDD or VSS is a shield itself), one after the last
    track of each channel, and one before the first track of a channel that lies above
    a cap row (between the tracks and the bottom-plate edges below).  Each runs from
    the channel's leftmost wire (at most to the VDD strap) to the VSS strap and is tied
    there by a Via2;
  * a **Metal4 shield wire** on the odd slot on each side of every trunk, over the
    trunk's length (trunks sit on even slots only), tied by a Via3 wherever it crosses
    a ground track on Metal3 (the generator stops with an error if one crosses none);
  * between two neighbouring cap arrays of a row whose top or bottom plates are
    different signal nets, a **TopMetal1 strip** (1.64 um wide, 1.64 um from both
    plates, so the plates are pulled 4.92 um apart) over a Metal5 strip, over the
    arrays' height, tied by a TopVia1 / Via4 / Via3 stack in the via-stack row and a
    Metal3 stub down to the last (shield) track of the channel below;
  * between two cap rows that hold such a pair, a horizontal TopMetal1 strip over a
    Metal5 strip centred on that last track, 1.64 um from the plates below and from
    the via-stack tabs above, joined to the strips between arrays of the row above or,
    where the row has none, tied by its own stack at least three slots from any trunk.
  The summary JSON counts them under `shields`.
* **Power.** Tap strips (p+ with pSD for VSS, n+ in the NWell for VDD) with a Metal1 rail
  run along every row.  VDD rails end on a Metal2 strap at the left, VSS rails run into
  the guard ring and onto a Metal2 strap at the right; both straps reach the top edge
  with pins.  A supply net that reaches a channel (a gate tied to a supply, a cap plate
  on VSS, a source follower's drain) gets a track that runs to its strap.  One NWell
  covers each VDD strip and its two PMOS rows.
* **Capacitors.** A `cap_cmim` line with `m=k` becomes an array of k unit PCells with one
  Metal5 sheet (MIM gap 0.6 um) and one TopMetal1 sheet bridging the plates, filled so
  that no TopMetal1 edge faces a MIM edge (MIM.e).  Each array has two via stacks below
  it: the top plate through a TopMetal1 tab, TopVia1, a Metal5 island and Via4/3/2; the
  bottom plate through a Metal5 tab.  From there a Metal2 column goes to the channel.
  The generator runs its own TM1.a, TM1.b, MIM.e and M5.b checks on every array and stops
  with an error if one fails.  Arrays go into rows tallest first, left to right (next
  fit); a grounded strip between arrays needs the wider gap given under Shields.
* **Guard ring and pins.** A p+ ring (Activ 0.3 um, pSD, a contact every 0.5 um, Metal1)
  1 um outside everything, tied to VSS; the prBoundary is its outer edge.  Each signal
  port's track runs to the left or right block edge with a pin rectangle and the port
  name as text on Metal3 (30/2, 30/25); VDD and VSS are texts on the Metal2 straps
  (10/25).
* **Antenna.** The kit's antenna deck (`antenna.drc` beside the kit's DRC; limits in
  `sg13g2_tech_default.json` there) judges each gate by a cumulative ratio: for each
  layer from Metal1 to TopMetal2 (Ant.b without a diode, limit 200; Ant.e with one,
  20000) it connects the layers up to that one, divides the layer's area on the piece of
  net that holds the gate by the total gate area on that piece (KLayout `evaluate_nets`
  with the gate as primary layer), and sums over the layers; the same for Via1 to
  TopVia2 (Ant.d, limit 20; Ant.f, 500).  A net with more than 0.16 um² of diffusion
  counts as protected.  The generator estimates these ratios from its own shapes
  (`Drawer.antenna_ratios`): with this routing a gate's piece is, up to Metal2/Via2, the
  gate with its own Metal1 pad and Metal2 column; at Metal3/Via3, the channel's Metal3
  track with every gate whose column lands on it; from Metal4/Via4 on, the whole net
  (trunks join the channels, cap plates hang on via stacks from the tracks).  A net gets
  a 0.48 × 0.48 um n+ diffusion with a contact in an NMOS row (no device for LVS or
  Magic) only if it drives gates, has at most 0.2 um² of source/drain diffusion and its
  estimated metal or via ratio exceeds half the deck's Ant.b or Ant.d limit (read from the
  kit's rule file through `PDK_ROOT` or `KLAYOUT_PATH`; constants 200 and 20 if that file
  is not found, and the JSON then says so).  Half, because the estimate knows only the
  shapes the generator draws with a net and the second plan below can route a net a little
  differently; the OTA inputs of the amplifier sit at about 24 against that threshold of 100
  (figures under "Antenna diodes" below).  The diodes take room in the rows, so
  they must be in the plan: the generator plans and draws without diodes, estimates,
  and if some net is over the threshold plans and draws once more with a diode on each
  such net (two passes at most; a net that only the second plan pushes over the threshold
  is listed in the JSON and named in a warning, not redrawn).  `antenna_diodes: off` draws
  none.  In the JSON, `antenna_diodes` lists the nets that got one; `antenna_estimate`
  gives per non-power gate net `gate_um2` (total gate area), `ratio` and `via_ratio` (the
  largest estimated cumulative ratio over the net's gates), `worst_gate`, besides the
  older `metal_um2` (all drawn layers of the net summed), `min_gate_um2` and `diff_um2`;
  `antenna_rule` gives the limits, the fraction, the rule file read, the passes and
  `over_threshold_without_diode` (with `off`: the nets the rule would have protected).  A
  diode adds junction leakage to its node, and it is no device for LVS or the extraction, so
  no net named in `--no-junction-nets` (listed in `antenna_rule.no_junction_nets`) gets one.

## Results

Every figure in this section comes from runs on 17 December 2026 of the generator at
commit d5c6551 (`git log -1 --format=%h -- layout/gen_layout.py`) with the commands of
"Running it" above, except where the text names another run.  Layout and extraction
involve no corner; the random netlists below have fixed seeds.

Shielded version (this code), Magic coupling figures from the project's extraction
(`iftrip.signoff.pex`: `ext2spice cthresh 0`, capacitances between nets as `C` lines).
"Routing coupling" is the summed capacitance between two signal nets (not VDD/VSS) that
are not terminals of one device; pairs that are (gate-drain of one MOS, the two plates
of one cap) are counted apart.

| netlist | area (prBoundary) | largest routing coupling | pairs >= 1.5 fF |
|---|---|---|---|
| draft `amp_draft.cdl` (88 MOS, 45 unit caps), previous version | 89.9 × 67.9 um = 6105 um² | 35.3 fF (OUTN-OUTP) | 36 |
| same, shielded | 79.4 × 108.2 um = 8589 um² | 1.28 fF | 0 |
| amplifier CDL of the main job (74 MOS, 7 cap lines, 45 unit caps), previous version | 85.1 × 102.7 um = 8742 um² | 41.6 fF (XN-XP) | 44 |
| same, shielded | 80.2 × 148.4 um = 11912 um² | 0.72 fF | 0 |

"Previous version" is the generator without shields as it stood before commit d5c6551.
That state was not committed: the last committed generator before it, 73dd8b9, draws
the draft at 66.2 × 125.2 um = 8286 um², not 6105 um² (`$PYTHON_EXE` on `git show
73dd8b9:layout/gen_layout.py` with the draft, 17 December 2026).  The "previous version"
rows and the "before" figures below therefore cannot be run again.  Made again on
17 December 2026 with d5c6551: the draft's shielded row (the two forms of "Running it",
79.4 × 108.2 um; Magic with `ext2spice cthresh 0` as in `run_magic` of
`tests/test_layout_gen.py` on that GDS, read with `routing_couplings` there: largest
routing coupling OUTP-SPB 1.28 fF, no pair at or above 1.5 fF), and the 74-MOS
"shielded" figures from the main job's outputs of that day (`make`, generator d5c6551:
`build/layout/iftrip_amp.gds.json` gives 80.25 × 148.43 um;
`build/signoff/pex/magic/iftrip_amp_pex_magic.spice` read with `routing_couplings`
gives DNY1-DNY2 0.72 fF as the largest, XP-XN 0.43, OUTP-OUTN 0.15, MULP-XN 0.13,
MULN-MULP 0.13 fF).

On the 74-MOS netlist (before → after, fF): XP-XN 41.6 → 0.43, OUTP-OUTN 36.7 → 0.15,
MULP-XN 35.2 → 0.13, MULN-MULP 34.0 → 0.13, MULN-PDA 29.3 → 0.07, PDA-SP 12.2 → 0.07,
SM-XP 11.6 → 0.14, SPB-XN 11.3 → 0.19, OHPB-OHNB 8.4 → 0.27.  The shields turn the coupling into capacitance to ground: the
extracted wiring capacitance of MULP grows from 78.5 to 89.4 fF, of XP from 151 to
181 fF, of PDA from 60 to 104 fF (most of it now to VSS).  The area grows by 36 % on the
74-MOS netlist (shield tracks take about every second track position; the cap strips
widen the cap rows).  The placement still follows netlist order, so the P and N halves
are not mirror images and their couplings differ.  Of the couplings of MULP/MULN and
XP/XN above 0.5 fF, two differ from their mirror by more than 20 %, both between
terminals of one device: MULN-SM 0.61 against MULP-SP 0.40 fF and XN-DNPS 0.52 against
XP-DPPS 0.25 fF.  Among routing couplings the largest such difference is XN-PD 0.50
against XP-PD 0.23 fF.

Run with this code, all with an LVS match ("Congratulations! Netlists match.", device
counts and port names equal) and a guard-ring PASS: the draft, the 74-MOS amplifier
netlist, `tests/cases/layout/small_mix.cdl`, `tests/cases/layout/corners.cdl`,
`tests/cases/layout/cap_rows.cdl` (with `cap_rows.yaml`: two arrays in two rows, the
strip between the rows tied by its own stack) and the ten random netlists below.  DRC
(default set plus antenna, no density): 0 items on all of them.  An earlier round on ten
random netlists whose files were not kept had reported one item each of Ant.e_Metal5,
Ant.e_TopMetal1 and Ant.e_TopMetal2 on two of them; those cases are lost, so that
report cannot be run again, and the ten kept netlists below did not reproduce it (the
antenna-diode choice then looked at diffusion area only; it now estimates each net's
ratios, see "Antenna diodes" below).  The netlist of
10 um wide, 20 um long devices of the earlier round was not run again.

### Random netlists (run of 17 December 2026)

`tests/cases/layout/make_random.py` writes `tests/cases/layout/random_<seed>.cdl` for
seeds 1 to 10, taken as they came, with 40 to 80 device lines (`netlist(seed, n)`,
`random.Random(seed)` only; MOS W 0.15–10 um and L 0.13–20 um on the 5 nm grid, NMOS
bulks on VSS, PMOS bulks on VDD, 2 to n/8 `cap_cmim` lines with `m` 1–6, every port
on a device).  The files are committed; `test_random_files_match_script` keeps them
equal to the script's output.  Each was run on 17 December 2026 with generator d5c6551,
three cases at a time, each in its own folder `DIR/random_<seed>` (a scratch folder outside the repository), through the
wrappers of `tests/test_layout_gen.py` (`generate`, `run_drc`, `run_lvs` plus the device
counts and port names, `ring_check`), that is:

```sh
$PYTHON_EXE layout/gen_layout.py --netlist tests/cases/layout/random_<seed>.cdl \
    --cell random_<seed> --out DIR/random_<seed>.gds
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=DIR/random_<seed>.gds --run_dir=DIR/drc --antenna --no_density --density_thr=1
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
    --layout=DIR/random_<seed>.gds --netlist=tests/cases/layout/random_<seed>.cdl \
    --run_dir=DIR/lvs --run_mode=deep
$PYTHON_EXE layout/check_guard_ring.py DIR/random_<seed>.gds --net VSS
```

| netlist | device lines (NMOS/PMOS/cap, unit caps) | area um² | antenna diodes | generator | DRC items | LVS | guard ring | wall time gen / DRC / LVS / ring (s) |
|---|---|---|---|---|---|---|---|---|
| `random_1.cdl` | 40 (19/19/2, 3) | 3433 | 1 | ok | 0 | match | PASS | 1.3 / 41 / 8 / 0.3 |
| `random_2.cdl` | 44 (18/24/2, 8) | 4378 | 2 | ok | 0 | match | PASS | 1.3 / 43 / 8 / 0.2 |
| `random_3.cdl` | 48 (18/24/6, 15) | 6684 | 0 | ok | 0 | match | PASS | 1.2 / 47 / 8 / 0.3 |
| `random_4.cdl` | 53 (23/26/4, 17) | 7322 | 0 | ok | 0 | match | PASS | 1.4 / 73 / 17 / 0.4 |
| `random_5.cdl` | 57 (32/21/4, 15) | 7599 | 1 | ok | 0 | match | PASS | 1.3 / 76 / 15 / 0.2 |
| `random_6.cdl` | 62 (29/31/2, 7) | 5933 | 1 | ok | 0 | match | PASS | 1.4 / 81 / 14 / 0.5 |
| `random_7.cdl` | 66 (37/26/3, 15) | 7638 | 1 | ok | 0 | match | PASS | 1.6 / 105 / 11 / 0.3 |
| `random_8.cdl` | 71 (34/33/4, 18) | 10238 | 1 | ok | 0 | match | PASS | 1.4 / 104 / 11 / 0.4 |
| `random_9.cdl` | 75 (44/24/7, 25) | 10772 | 2 | ok | 0 | match | PASS | 3.5 / 102 / 11 / 0.3 |
| `random_10.cdl` | 80 (37/41/2, 5) | 6600 | 3 | ok | 0 | match | PASS | 1.6 / 70 / 9 / 0.3 |

"match" is the log's "Congratulations! Netlists match." with equal device counts and
port names.  The guard-ring check used the working copy of `check_guard_ring.py` at
that time (uncommitted; the file was committed as 07cc338 later that day); the ten GDS
files give PASS with the committed script too (run again the same day).  The wall times
are from that run: three cases at once on 8 cores that other jobs kept at a load of 5
to 6, so they are longer than on an idle machine.  All ten pass every gate, so none is
a listed miss (`RANDOM_MISSES` in `tests/test_layout_gen.py` is empty).  In CI,
`test_random_netlists_all_generate` runs the generator on all ten and
`test_random_signoff` runs DRC, LVS and the ring on seeds 3, 9 and 10 (the two with the
most cap lines and the one with the most devices and antenna diodes, counted under the
diffusion-only rule of the table; the module
docstring gives the reason); `IFTRIP_LAYOUT_RANDOM=all` runs it on all ten.  A case
that fails later stays in as a listed miss (xfail, not strict, naming the rule and the
run).

Earlier versions failed on random netlists: TM1.b between two cap rows, MIM.e at
partly filled arrays and where the PCell plate overhangs the MIM, TM1.a where the tab
did not line up with the PCell plate, M1.c1 at an added contact, an LVS mismatch from
the PCell fault below, and a landing too wide for a single 2.5 um cap.  Each was fixed
in the generator.

### Antenna diodes (run of 18 December 2026)

Generator of commit fef8fd5 with the ratio estimate described under "Antenna" above
(uncommitted at the time of the run), started as in "Running it"
(`$PYTHON_EXE layout/gen_layout.py --netlist X.cdl --cell C --out DIR/X.gds
[--params off.yaml]`, `off.yaml` holding `antenna_diodes: off`), each layout checked by
the project's DRC gate `.venv/bin/python -m iftrip.signoff.drc DIR/X.gds DIR/drc` (the
kit's deck, default rules plus antenna, no density, one thread), one or two runs at a
time on 8 cores.  Wall times: generator as printed by it, DRC as measured with
`/usr/bin/time` around the gate.

| netlist | diodes drawn | nets over the threshold: total gate, estimated ratio | DRC items | gen / DRC (s) |
|---|---|---|---|---|
| `build/netlist/iftrip_amp.cdl` (74 MOS, md5 bc6afd00) | none | none; XP 66 um², 24.1; XN 66 um², 24.0 | 0 | 0.5 / 21 |
| same, all 16 devices with gate XP or XN at W=0.15u L=0.13u (scratch copy) | XP, XN | XP 0.156 um², 9815; XN 0.156 um², 9822 | 0 | 1.1 / 18 |
| same variant, `antenna_diodes: off` | none | XP 9816, XN 9794 (listed in `over_threshold_without_diode`) | 80: Ant.b_Metal3, _Metal4, _Metal5, _TopMetal1, _TopMetal2, 16 each (the 16 gates) | 0.8 / 18 |
| `chain8.cdl` (the amplifier with the P-side pseudo-resistor as a chain of 8 stages, 16 devices, the N side unchanged; a file outside the repository) | none | none; XP 25.4, XN 25.3 | 0 | 0.6 / 22 |
| `random_1` … `random_10` | only `random_9`: N21 | `random_9` N21 0.224 um², 364 | 0 on all ten | 0.4–1.5 / 32–50 |
| `random_9`, `antenna_diodes: off` | none | N21 362 | 2: Ant.b_TopMetal1, Ant.b_TopMetal2 (N21's gate) | 0.7 / 48 |

On the amplifier netlist every other net that drives gates has more than 0.2 um² of
source/drain diffusion, so the deck counts it protected; their estimated ratios run up
to 374 (ACM; SPB 300, SM 256, PDA 234, PD 202: those nets pass only because of their
diffusion).  The diffusion-only rule put diodes on XP and XN of that netlist and 12
diodes on eight of the ten random netlists; now only the nets above get one.  On the
test cases: the draft keeps its diodes on XP and XN (0.9 um² of gate each, ratios 1280
and 1276; the same geometry as the diffusion-only rule drew, 79.4 × 108.2 um: XOR of all
layers empty), `cap_rows.cdl` keeps the one on A (736), `corners.cdl` keeps the one on
IN (116: over the threshold of 100, under the limit; with `off` the DRC gate gave 0 items
in 20 s, so that diode is the cost of the margin), `small_mix.cdl` loses both (A 9.7,
B 20.2).  The `klayout -zz` form of "Running it" was run once, on `cap_rows.cdl` (two
passes): same geometry as the `$PYTHON_EXE` form (XOR of all layers empty).
`tests/test_layout_gen.py` checks the rule on a two-net case (`ANT_PAIR`: the same
10 × 10 um cap plate over one minimum gate and over 20 um² of gate; only the first gets a
diode, DRC clean, and with `off` the kit reports Ant.b on that one gate only) and on the
three builds; `.venv/bin/python -m pytest -x -q tests/test_layout_gen.py` (from the
repository root) gave 42 passed in 4 min 18 s and again in 4 min 29 s (load average 5.5
from other jobs at the end of the second).

The estimate was compared with a copy of the deck's own ratio computation (the layer
definitions, connections and per-layer `evaluate_nets` of `antenna.drc`, run with
`klayout -b`, KLayout 0.30.8, printing each gate's sums; scratch work, not in the
repository) on all the layouts above plus the three builds, `ant_pair` auto and off and
`corners` with `off`: 357 nets, total gate area, cumulative metal ratio and via ratio
equal within the JSON's rounding (largest difference 0.0001).  That comparison covers
the non-power gate nets only.

Measured wall times on this machine (8 cores, shared with other work), as recorded
with commit d5c6551 on 17 December 2026 (not measured again, except where said):
generator 0.7–1.4 s under
`$PYTHON_EXE` (the track order adds about 0.3 s); DRC 30–40 s with `--density_thr=1`;
LVS 7–10 s; Magic extraction with the ngspice load check of `iftrip.signoff.pex` about
8 s; guard-ring check 0.3 s; `tests/test_layout_gen.py` 2 min 20 s to 2 min 50 s (then
32 tests, four DRC runs).  With the random cases, `.venv/bin/python -m pytest -q -ra
tests/test_layout_gen.py` (17 December 2026, generator d5c6551, load 5 to 6 from other
jobs) took 10 min 0 s for 37 tests and seven DRC runs: the three random sign-off cases
96, 122 and 124 s, the generator on all ten random netlists 24 s, the builds of the
small, draft and cap_rows cases 171 s.

The two forms of "Running it" were run on `tests/cases/amp_draft.cdl` on 17 December
2026 with generator d5c6551: `klayout -zz` (KLayout 0.30.8, `TMPDIR` of its own) and
`$PYTHON_EXE` (klayout module 0.30.12).  The XOR per layer of the flattened top cells
(klayout.db, `Region ^`) is empty on all 28 layers (6223 polygons) and the 228 texts are
equal; the two GDS files have the same length and differ in 32 bytes, all in the
BGNLIB/BGNSTR time-stamp records.  The JSON summaries differ in `seconds` and in one
antenna estimate (OUTP metal area 118.471 against 118.472 um²; the two runs use
different KLayout versions, the cause was not traced).

## Kit behaviour the generator works around

* The `nmos`/`pmos` PCells draw **no source/drain contacts** for W = 0.155, 0.165 ...
  0.205 and 0.295 um (odd multiples of 5 nm below 0.3 um); LVS then sees floating
  diffusions.  The generator adds one contact with Metal1 endcaps in each strip for such
  widths, or refuses if there is no room.
* For small `cmim` sizes the PCell's TopMetal1 plate overhangs the MIM by 10–20 nm
  instead of sitting 0.35 um inside; the array fill takes the plate from the PCell.
* Loading `SG13_dev` writes `<tempdir>/<module>_pre.py` files and deletes them: two
  processes loading the library at once crashed (`FileNotFoundError`).  The standalone
  form loads it with a private temp folder; under `klayout -zz` the library loads before
  the script, so parallel KLayout runs need their own `TMPDIR`.
* `run_drc.py` uses all cores unless `--density_thr` is given.

## Limits and what was not done

* No common-centroid placement, no dummies, no matching-aware ordering: devices go in
  netlist order.  The specification lists common-centroid input inverters and dummies
  as not done (`spec/amplifier.yaml`, item `common_centroid`); this generator does not
  provide them.
* No diffusion sharing, one finger per device, MOS `m` and `ng` refused.
* Several NWell islands (one per VDD strip), all tied to VDD.
* Cap arrays sit only above the device rows; small caps can leave empty width in a cap
  row.  TopMetal1 over the gaps of an array adds a small parasitic capacitance between
  the plates of that array (not computed).
* The extracted netlist's `.SUBCKT` port order is KLayout's, not the schematic's; the
  kit's LVS pairs ports by name.
* Shielding costs area (see Results) and adds capacitance to ground on every signal
  net; the 1.5 fF routing-coupling limit of `tests/test_layout_gen.py` is met on the
  draft and the 74-MOS netlist (the only ones extracted for coupling; the random
  netlists were not), not proven for every input.
  The track order is a heuristic; it does not make the P and N halves symmetric,
  since placement is in netlist order.  Metal2 columns of neighbouring slots are not
  shielded (the order only shortens their side-by-side stretches).
* Not run here: density and fill (chip-level), klayout-pex or any RC extraction, LEF.
  The antenna estimate covers the non-power nets that drive gates; gates on VDD or VSS
  are left to the taps' diffusion (on `corners.cdl` the deck's sums reach about 16100
  on a minimum gate tied to VSS, against the Ant.e limit of 20000, from the scratch
  comparison under "Antenna diodes"; not acted on).  (The extracted netlist is
  re-simulated by the main job: `make postsim` runs `iftrip/bench.py` on
  `build/signoff/pex/magic/iftrip_amp_pex.spice`.)
