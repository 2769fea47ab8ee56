"""Layout generator: render netlists, run the kit's KLayout DRC (default rule set plus
antenna, density excluded) and LVS, Magic extraction and the guard-ring rule, and check
that each gate fails on a damaged input.  From the Magic extraction of the draft
amplifier, the coupling capacitance between every two signal nets that are not
terminals of one device must stay below 1.5 fF (the shielded routing).

Runs the generator, the kit's run_drc.py / run_lvs.py and the guard-ring script under
$PYTHON_EXE (the Python that has the klayout module the kit's scripts need) and Magic
with the kit's rcfile.  A missing tool, kit or report is a failure, not a skip.
Cost: the whole module took 10 min 0 s (37 tests, seven DRC runs) on 2026-12-17 with
generator d5c6551 on 8 cores that other jobs kept at a load of 5 to 6; the DRC runs
dominate.  (Before the random cases, measured earlier on 2 cores: about 2.5 minutes,
32 tests, four DRC runs.)  With the antenna tests below (ANT_PAIR: generator with
antenna_diodes auto and off, two DRC runs): 42 tests, nine DRC runs, 4 min 18 s and
4 min 29 s in two runs on 2026-12-18 (`pytest -x -q tests/test_layout_gen.py`; load
average 5.5 from other jobs at the end of the second).

Random netlists: tests/cases/layout/random_<seed>.cdl, seeds 1 to 10 taken as they came
(40 to 80 device lines), written by tests/cases/layout/make_random.py;
test_random_files_match_script keeps the files equal to the script's output, and
test_random_netlists_all_generate runs the generator on all ten (24 s in that run).  DRC,
LVS and the guard ring (test_random_signoff) run in CI on three of them, to bound the
cost: 96 to 124 s per case in that run, so all ten would add 15 to 20 minutes under that
load.  All ten gave DRC 0 items, an LVS match and a guard-ring PASS in the run of
2026-12-17 (generator d5c6551; layout/README.md, "Random netlists"), so no case is a
listed miss, and the three are chosen by content, not by result: seeds 3 and 9 hold the
most cap_cmim lines (6 and 7; cap rows and the antenna ratios of cap plates are where
earlier versions failed and where the lost random round had Ant.e items), seed 10 has
the most devices (80) and antenna diodes (3).  The other seven (1, 2, 4, 5, 6, 7, 8) run
the same test with IFTRIP_LAYOUT_RANDOM=all.  (The antenna-diode counts above are from
the diffusion-only rule of d5c6551; with the ratio estimate of 2026-12-18 only seed 9
gets one, on N21.)  A case that fails goes into RANDOM_MISSES
(xfail, not strict, naming the rule(s) and the run that found it) and into RANDOM_CI; it
is never dropped or swapped for a passing seed.
"""

import glob
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.path.join(ROOT, "layout", "gen_layout.py")
RING = os.path.join(ROOT, "layout", "check_guard_ring.py")
CASES = os.path.join(ROOT, "tests", "cases")
SMALL = os.path.join(CASES, "layout", "small_mix.cdl")
DRAFT = os.path.join(CASES, "amp_draft.cdl")
CAP_ROWS = os.path.join(CASES, "layout", "cap_rows.cdl")
CAP_ROWS_PARAMS = os.path.join(CASES, "layout", "cap_rows.yaml")
RANDOM_SCRIPT = os.path.join(CASES, "layout", "make_random.py")
RANDOM_CI = (3, 9, 10)   # see the module docstring for the choice
# Random cases that fail today: {seed: "rule(s) missed, run that found it"}.  They stay
# in RANDOM_CI as listed misses (xfail, not strict); none after the 2026-12-17 run.
RANDOM_MISSES = {}
TIMEOUT = 600   # a hung tool fails the test
COUPLING_LIMIT_F = 1.5e-15   # signal-to-signal routing coupling limit


# --------------------------------------------------------------------------------------
# tool wrappers (each raises on anything it cannot decide)
# --------------------------------------------------------------------------------------
def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not os.path.isfile(exe):
        raise RuntimeError("PYTHON_EXE is not set to a Python with the klayout module")
    return exe


def kit_tech():
    root = os.environ.get("PDK_ROOT")
    d = os.path.join(root or "", "ihp-sg13g2", "libs.tech")
    if not root or not os.path.isdir(d):
        raise RuntimeError("PDK_ROOT does not hold ihp-sg13g2")
    return d


def env():
    e = dict(os.environ)
    e["PDK"] = "ihp-sg13g2"
    return e


def run(cmd, cwd=None):
    return subprocess.run(cmd, cwd=cwd, env=env(), capture_output=True, text=True,
                          timeout=TIMEOUT)


def generate(cdl, cell, outdir, params=None, no_junction_nets=None):
    gds = os.path.join(outdir, cell + ".gds")
    cmd = [python_exe(), GEN, "--netlist", cdl, "--cell", cell, "--out", gds]
    if params:
        cmd += ["--params", params]
    if no_junction_nets:
        cmd += ["--no-junction-nets", no_junction_nets]
    p = run(cmd)
    return p, gds


def run_drc(gds, rundir):
    """Kit DRC, default rule set plus antenna, no density.  Returns {rule: count}."""
    os.makedirs(rundir, exist_ok=True)
    p = run([python_exe(), os.path.join(kit_tech(), "klayout", "tech", "drc", "run_drc.py"),
             "--path=" + gds, "--run_dir=" + rundir, "--antenna", "--no_density",
             "--density_thr=1"])
    with open(os.path.join(rundir, "run.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    return drc_counts(rundir, p.returncode, p.stdout + p.stderr)


def drc_counts(rundir, rc, log):
    import klayout.rdb as rdb
    reports = sorted(glob.glob(os.path.join(rundir, "*.lyrdb")))
    if not reports:
        raise RuntimeError("DRC wrote no .lyrdb report in %s" % rundir)
    for deck in ("antenna", "main", "sg13g2_maximal"):
        if not glob.glob(os.path.join(rundir, "*_%s.log" % deck)):
            raise RuntimeError("DRC deck %s did not run (no log)" % deck)
    counts = {}
    for f in reports:
        r = rdb.ReportDatabase("")
        r.load(f)
        for c in r.each_category():
            if c.num_items():
                counts[c.name()] = counts.get(c.name(), 0) + c.num_items()
    passed = "KLayout DRC Check Passed" in log
    violated = re.search(r"Violated rules are : \{(.*)\}", log)
    if counts and (rc != 1 or not violated):
        raise RuntimeError("DRC report has items but the run said otherwise (rc=%s)" % rc)
    if not counts and (rc != 0 or not passed):
        raise RuntimeError("DRC report is empty but the run did not pass (rc=%s)" % rc)
    return counts


def run_lvs(gds, cdl, rundir):
    os.makedirs(rundir, exist_ok=True)
    p = run([python_exe(), os.path.join(kit_tech(), "klayout", "tech", "lvs", "run_lvs.py"),
             "--layout=" + gds, "--netlist=" + cdl, "--run_dir=" + rundir,
             "--run_mode=deep"])
    if p.returncode != 0:
        raise RuntimeError("run_lvs.py exited %s" % p.returncode)
    return lvs_result(rundir)


def lvs_result(rundir):
    """(match, extracted netlist text).  run_lvs.py exits 0 on a mismatch: decide from
    the log, and require the verdict line to be there."""
    logs = [f for f in glob.glob(os.path.join(rundir, "*.log"))]
    text = "".join(open(f, errors="replace").read() for f in logs)
    ok = "Congratulations! Netlists match." in text
    bad = "Netlists don't match" in text
    if ok == bad:
        raise RuntimeError("LVS log in %s has no single verdict" % rundir)
    cirs = glob.glob(os.path.join(rundir, "*_extracted.cir"))
    if len(cirs) != 1:
        raise RuntimeError("LVS wrote no extracted netlist in %s" % rundir)
    return ok, open(cirs[0]).read()


def spice_devices(text):
    """Counts of (model, total m) in a SPICE/CDL text, and the first .SUBCKT ports."""
    lines, cur = [], ""
    for ln in text.splitlines():
        if ln.startswith("+"):
            cur += " " + ln[1:]
        else:
            if cur:
                lines.append(cur)
            cur = ln
    lines.append(cur)
    counts, ports = {}, None
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and ports is None:
            ports = sorted(tok[2:])
            continue
        if tok[0][0] in "MmCcXx":
            model = [t for t in tok if re.match(r"(sg13_lv_[np]mos|cap_cmim)$", t)]
            if not model:
                continue
            m = 1
            for t in tok:
                if t.lower().startswith("m="):
                    m = int(float(t[2:]))
            counts[model[0]] = counts.get(model[0], 0) + m
    return counts, ports


def run_magic(gds, cell, rundir):
    os.makedirs(rundir, exist_ok=True)
    tcl = os.path.join(rundir, "ext.tcl")
    out = os.path.join(rundir, cell + "_magic.spice")
    with open(tcl, "w") as f:
        f.write("gds read %s\nload %s\nselect top cell\nextract style ngspice()\n"
                "extract all\next2spice lvs\next2spice cthresh 0\n"
                "ext2spice format ngspice\next2spice hierarchy off\n"
                "ext2spice subcircuit top on\next2spice -o %s\nquit -noprompt\n"
                % (gds, cell, out))
    magic = shutil.which("magic")
    if not magic:
        raise RuntimeError("magic is not on PATH")
    rc = os.path.join(kit_tech(), "magic", "ihp-sg13g2.magicrc")
    p = run([magic, "-dnull", "-noconsole", "-rcfile", rc, tcl], cwd=rundir)
    if p.returncode != 0 or not os.path.isfile(out):
        raise RuntimeError("Magic extraction failed: %s" % p.stderr[-500:])
    return open(out).read()


def ring_check(gds, net="VSS"):
    return run([python_exe(), RING, gds, "--net", net])


# --------------------------------------------------------------------------------------
# builds (one generator + DRC + LVS run per netlist, shared by the tests)
# --------------------------------------------------------------------------------------
BUILDS = {"small": (SMALL, "small_mix", None), "draft": (DRAFT, "iftrip_amp", None),
          "cap_rows": (CAP_ROWS, "cap_rows", CAP_ROWS_PARAMS)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = {}
    for key, (cdl, cell, params) in BUILDS.items():
        d = str(tmp_path_factory.mktemp("layout_" + key))
        p, gds = generate(cdl, cell, d, params)
        assert p.returncode == 0, p.stdout + p.stderr
        res = {"dir": d, "gds": gds, "cdl": cdl, "cell": cell,
               "summary": json.load(open(gds + ".json"))}
        res["drc"] = run_drc(gds, os.path.join(d, "drc"))
        res["lvs"] = run_lvs(gds, cdl, os.path.join(d, "lvs"))
        out[key] = res
    return out


@pytest.mark.parametrize("key", sorted(BUILDS))
def test_drc_clean(built, key):
    assert built[key]["drc"] == {}, built[key]["drc"]


@pytest.mark.parametrize("key", sorted(BUILDS))
def test_lvs_match_with_all_devices_and_ports(built, key):
    b = built[key]
    ok, extracted = b["lvs"]
    assert ok, "LVS mismatch in %s" % b["dir"]
    want, want_ports = spice_devices(open(b["cdl"]).read())
    got, got_ports = spice_devices(extracted)
    assert got == want
    assert got_ports == want_ports


def test_area_and_summary(built):
    s = built["draft"]["summary"]
    # the draft must stay well below the specification's area limit for the whole
    # amplifier (given in mm2 there; 1 mm2 = 1e6 um2)
    from iftrip.spec import load_spec
    row = load_spec(os.path.join(ROOT, "spec", "amplifier.yaml")).row("area")
    assert row.unit == "mm2", row.unit
    limit_um2 = float(row.limit) * 1e6
    assert 0 < s["area_um2"] < 0.6 * limit_um2, (s["area_um2"], limit_um2)
    assert s["devices"] == {"nmos": 42, "pmos": 46, "cap_cmim_units": 45,
                            "cap_cmim_lines": 7}
    assert set(s["pins"]) == {"INP", "INN", "OUTP", "OUTN"}


@pytest.fixture(scope="module")
def draft_magic(built):
    b = built["draft"]
    return run_magic(b["gds"], b["cell"], os.path.join(b["dir"], "magic"))


def schematic_nets(cdl_text):
    """Net names on the device lines of a CDL (D/G/S/B, TOP/BOT)."""
    nets = set()
    for ln in cdl_text.splitlines():
        tok = ln.split()
        if tok and tok[0][0] in "Mm":
            nets.update(tok[1:5])
        elif tok and tok[0][0] in "Cc":
            nets.update(tok[1:3])
    return nets


def test_magic_extracts_same_devices(built, draft_magic):
    """Same devices; the block's ports are Magic ports.  The generator names every
    internal net by a text on the Metal3 pin purpose (30/2), which Magic also reads
    as a port: every further port must be one of those internal net names, and all
    of them must be there (the extracted netlist keeps the schematic's names)."""
    b = built["draft"]
    text = draft_magic
    got, ports = spice_devices(text)
    cdl = open(b["cdl"]).read()
    want, want_ports = spice_devices(cdl)
    assert got == want
    internal = schematic_nets(cdl) - set(want_ports)
    assert set(want_ports) <= set(ports), (want_ports, ports)
    extra = set(ports) - set(want_ports)
    assert extra == internal, sorted(extra ^ internal)


# --------------------------------------------------------------------------------------
# coupling between signal nets (Magic extraction of the draft)
# --------------------------------------------------------------------------------------
_CAP_SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def couplings(spice_text):
    """{frozenset((a, b)): farad} summed over the C lines of an ext2spice netlist (a
    line to the same net on both sides is left out).  Every C line must read as
    ``Cname A B value``; anything else raises, and so does a netlist without any."""
    out, n = {}, 0
    for ln in spice_text.splitlines():
        tok = ln.split()
        if not tok or tok[0][0] not in "Cc":
            continue
        m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)",
                         tok[3]) if len(tok) == 4 else None
        if not m:
            raise RuntimeError("unreadable capacitance line: %r" % ln)
        n += 1
        v = float(m.group(1)) * _CAP_SCALE[m.group(2)]
        if tok[1] != tok[2]:
            k = frozenset(tok[1:3])
            out[k] = out.get(k, 0.0) + v
    if n == 0:
        raise RuntimeError("the extracted netlist holds no capacitance line")
    return out


def device_pairs(cdl_text, power):
    """Pairs of signal nets that are terminals of one device (D/G/S, TOP/BOT)."""
    pairs = set()
    for ln in cdl_text.splitlines():
        tok = ln.split()
        if not tok or tok[0][0] not in "MmCc":
            continue
        nets = [t for t in (tok[1:4] if tok[0][0] in "Mm" else tok[1:3]) if t not in power]
        pairs.update(frozenset((a, b)) for a in nets for b in nets if a != b)
    return pairs


def routing_couplings(spice_text, cdl_text, power):
    """Couplings between two signal nets that share no device, and the rest."""
    dev = device_pairs(cdl_text, power)
    routing, device = {}, {}
    for k, v in couplings(spice_text).items():
        if k & set(power):
            continue
        (device if k in dev else routing)[k] = v
    return routing, device


def test_signal_nets_couple_below_limit(built, draft_magic):
    b = built["draft"]
    power = (b["summary"]["vdd"], b["summary"]["vss"])
    routing, device = routing_couplings(draft_magic, open(b["cdl"]).read(), power)
    # the table is keyed by the schematic's net names (internal-net labels)
    named = {n for k in routing for n in k}
    assert {"XP", "XN", "MULP", "MULN", "PDA", "SP", "SM"} <= named, sorted(named)
    assert len(routing) > 100 and device, (len(routing), len(device))
    worst = sorted(((v, sorted(k)) for k, v in routing.items()), reverse=True)[:5]
    print("largest signal-to-signal routing couplings (fF): %s"
          % ", ".join("%s-%s %.2f" % (k[0], k[1], v * 1e15) for v, k in worst))
    assert worst[0][0] < COUPLING_LIMIT_F, worst


def test_coupling_reader_fails_on_bad_input():
    with pytest.raises(RuntimeError, match="unreadable"):
        couplings("C1 A B\n")
    with pytest.raises(RuntimeError, match="unreadable"):
        couplings("C1 A B 1.2q\n")
    with pytest.raises(RuntimeError, match="no capacitance"):
        couplings("X1 A B VSS VSS sg13_lv_nmos w=1u l=1u\n")
    got = couplings("C1 A B 1.5f\nC2 B A 0.5f\nC3 A A 9f\n")
    assert got == {frozenset(("A", "B")): pytest.approx(2e-15)}


def test_cap_rows_get_a_tied_shield_between_rows(built):
    """The narrow cap_rows case puts its two arrays in two rows: a grounded strip lies
    between them, tied down by its own stack (DRC, LVS and the ring are checked by the
    parametrized tests above)."""
    sh = built["cap_rows"]["summary"]["shields"]
    assert sh["cap_between_rows"] >= 1 and sh["cap_row_tie_stacks"] >= 1, sh
    assert built["draft"]["summary"]["shields"]["metal3_tracks"] > 0


@pytest.mark.parametrize("key", sorted(BUILDS))
def test_guard_ring_passes(built, key):
    p = ring_check(built[key]["gds"])
    assert p.returncode == 0 and p.stdout.startswith("PASS"), p.stdout + p.stderr


def _edit(src, dst, fn):
    import klayout.db as db
    ly = db.Layout()
    ly.read(src)
    fn(ly, ly.top_cell())
    ly.write(dst)


def test_guard_ring_deleted_fails(built, tmp_path):
    import klayout.db as db
    b = built["small"]

    def delete_ring(ly, top):
        pr = db.Region(top.shapes(ly.layer(189, 0))).bbox()
        band = db.Region(pr) - db.Region(pr.enlarged(-700, -700))
        for ld in ((1, 0), (14, 0), (6, 0)):
            sh = top.shapes(ly.layer(*ld))
            for s in list(sh.each()):
                if (db.Region(s.polygon) - band).is_empty():
                    sh.erase(s)
    dst = str(tmp_path / "no_ring.gds")
    _edit(b["gds"], dst, delete_ring)
    p = ring_check(dst)
    assert p.returncode == 1, p.stdout
    assert "FAIL: guard ring" in p.stdout and "ring" in p.stdout


def test_guard_ring_unreadable_input_fails(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage")
    p = ring_check(str(bad))
    assert p.returncode != 0 and "FAIL" in p.stdout


def test_drc_catches_spacing_cut(built, tmp_path):
    """Two Metal1 pieces 0.1 um apart in free space inside the ring: M1.b must fire."""
    import klayout.db as db
    b = built["small"]

    def plant(ly, top):
        m1 = db.Region(top.begin_shapes_rec(ly.layer(8, 0)))
        pr = db.Region(top.shapes(ly.layer(189, 0))).bbox()
        for y in range(pr.bottom + 2000, pr.top - 2000, 500):
            for x in range(pr.left + 2000, pr.right - 2000, 500):
                a = db.Box(x, y, x + 300, y + 500)
                c = db.Box(x, y + 600, x + 300, y + 1100)
                keep = db.Region(db.Box(x, y, x + 300, y + 1100)).sized(400)
                if (m1 & keep).is_empty():
                    top.shapes(ly.layer(8, 0)).insert(a)
                    top.shapes(ly.layer(8, 0)).insert(c)
                    return
        raise RuntimeError("no free spot for the planted spacing fault")
    dst = str(tmp_path / "cut.gds")
    _edit(b["gds"], dst, plant)
    counts = run_drc(dst, str(tmp_path / "drc"))
    assert counts.get("M1.b", 0) >= 1, counts


def test_lvs_catches_short(built, tmp_path):
    """A Metal3 bar joining the pins of Y and Z must make LVS fail."""
    import klayout.db as db
    b = built["small"]

    def short(ly, top):
        pins = {}
        for s in top.shapes(ly.layer(30, 25)).each():
            if s.is_text():
                pins[s.text_string] = s.text.trans.disp
        ya, yb = pins["Y"].y, pins["Z"].y
        pr = db.Region(top.shapes(ly.layer(189, 0))).bbox()
        xs = [pins["Y"].x, pins["Z"].x]
        top.shapes(ly.layer(30, 0)).insert(db.Box(min(xs) - 100, min(ya, yb) - 100,
                                                  max(xs) + 100, max(ya, yb) + 100))
        del pr
    dst = str(tmp_path / "short.gds")
    _edit(b["gds"], dst, short)
    ok, _ = run_lvs(dst, b["cdl"], str(tmp_path / "lvs"))
    assert not ok


def test_drc_reader_fails_on_missing_report(tmp_path):
    with pytest.raises(RuntimeError):
        drc_counts(str(tmp_path), 0, "KLayout DRC Check Passed")


def test_lvs_reader_fails_on_truncated_log(built, tmp_path):
    src = os.path.join(built["small"]["dir"], "lvs")
    dst = tmp_path / "lvs"
    shutil.copytree(src, dst)
    for f in glob.glob(str(dst / "*.log")):
        text = open(f).read()
        open(f, "w").write(text[: len(text) // 3])
    with pytest.raises(RuntimeError):
        lvs_result(str(dst))


@pytest.mark.parametrize("body, msg", [
    ("M1 D G S VSS sg13_lv_nmos W=0.1u L=0.13u", "outside the generator's range"),
    ("M1 D G S VSS sg13_lv_nmos W=0.5u L=30u", "outside the generator's range"),
    ("M1 D G S VSS sg13_hv_nmos W=0.5u L=0.45u", "unsupported MOS model"),
    ("M1 D G S VSS nokit_nmos W=0.5u L=0.13u", "unsupported MOS model"),
    ("M1 D G S VDD sg13_lv_nmos W=0.5u L=0.13u\nM2 D G VDD VSS sg13_lv_nmos W=0.5u L=0.13u",
     "NMOS bulks on several nets"),
    ("M1 D G S VSS sg13_lv_nmos W=0.5u L=0.13u m=2", "not supported"),
    ("C1 D S cap_cmim w=1u l=1u m=1", "not supported"),
    ("C1 D S cap_cmim w=5u l=5u m=1.5", "positive integer"),
    ("R1 D S 1k", "unsupported device kind"),
    ("M1 D G S VSS sg13_lv_nmos W=0.5u", "W and L are required"),
])
def test_bad_netlists_are_refused(tmp_path, body, msg):
    cdl = tmp_path / "bad.cdl"
    cdl.write_text(".SUBCKT bad D G S VDD VSS\n%s\n.ENDS\n" % body)
    p, gds = generate(str(cdl), "bad", str(tmp_path))
    assert p.returncode == 2, p.stdout + p.stderr
    assert msg in p.stderr, p.stderr
    assert not os.path.exists(gds)


def test_missing_subckt_and_file_are_refused(tmp_path):
    p, gds = generate(SMALL, "no_such_cell", str(tmp_path))
    assert p.returncode == 2 and "not found" in p.stderr
    p, gds = generate(str(tmp_path / "none.cdl"), "x", str(tmp_path))
    assert p.returncode == 2 and "not found" in p.stderr
    assert not os.path.exists(gds)


def test_generator_is_deterministic(built, tmp_path):
    import klayout.db as db
    b = built["small"]
    p, gds = generate(b["cdl"], b["cell"], str(tmp_path))
    assert p.returncode == 0

    def geometry(path):
        ly = db.Layout()
        ly.read(path)
        t = ly.top_cell()
        return {str(ly.get_info(li)): sorted(str(x) for x in
                                            db.Region(t.begin_shapes_rec(li)).merged().each())
                for li in ly.layer_indexes()}
    assert geometry(gds) == geometry(b["gds"])


# --------------------------------------------------------------------------------------
# antenna diodes: only on nets whose estimated ratio needs one
# --------------------------------------------------------------------------------------
ANT_PAIR = """.SUBCKT ant_pair INA INB OA OB VDD VSS
* GA: one minimum gate (0.15 x 0.13 um = 0.0195 um2) on a 10 x 10 um cap top plate
MA OA GA VSS VSS sg13_lv_nmos W=0.15u L=0.13u
CA GA INA cap_cmim w=10u l=10u m=1
MPA OA OA VDD VDD sg13_lv_pmos W=1u L=0.5u
* GB: the same plate on 10 x 2 um = 20 um2 of gate
MB OB GB VSS VSS sg13_lv_nmos W=10u L=2u
CB GB INB cap_cmim w=10u l=10u m=1
MPB OB OB VDD VDD sg13_lv_pmos W=1u L=0.5u
.ENDS
"""


@pytest.fixture(scope="module")
def antenna_pair(tmp_path_factory):
    """ANT_PAIR drawn with antenna_diodes auto (the default) and off."""
    d = tmp_path_factory.mktemp("antenna_pair")
    cdl = d / "ant_pair.cdl"
    cdl.write_text(ANT_PAIR)
    off = d / "off.yaml"
    off.write_text("antenna_diodes: off\n")
    out = {}
    for mode, params in (("auto", None), ("off", str(off))):
        sub = d / mode
        sub.mkdir()
        p, gds = generate(str(cdl), "ant_pair", str(sub), params)
        assert p.returncode == 0, p.stdout + p.stderr
        out[mode] = {"gds": gds, "dir": str(sub), "summary": json.load(open(gds + ".json"))}
    return out


@pytest.mark.parametrize("nets, fails", [("GA", True), ("GB", False), ("GB,GA", True)])
def test_no_junction_net_that_needs_a_diode_fails_the_generator(tmp_path, nets, fails):
    """A net named in --no-junction-nets gets no antenna diode: where its estimate needs
    one (GA, a cap plate over one minimum gate) the generator fails and writes no GDS;
    where it does not (GB) the layout is drawn and GA still gets its diode."""
    cdl = tmp_path / "ant_pair.cdl"
    cdl.write_text(ANT_PAIR)
    p, gds = generate(str(cdl), "ant_pair", str(tmp_path), no_junction_nets=nets)
    if fails:
        assert p.returncode != 0 and "no junction may be drawn on" in p.stderr and "GA" in p.stderr, p.stderr
        assert not os.path.exists(gds)
    else:
        assert p.returncode == 0, p.stdout + p.stderr
        s = json.load(open(gds + ".json"))
        assert s["antenna_diodes"] == ["GA"] and s["antenna_rule"]["no_junction_nets"] == ["GB"]


def diode_rule_holds(summary):
    """The nets with a diode are exactly the non-power gate nets with at most the
    protecting diffusion whose estimated Ant.b or Ant.d ratio exceeds the fraction
    of the limit (antenna_diodes auto)."""
    r = summary["antenna_rule"]
    want = sorted(n for n, e in summary["antenna_estimate"].items()
                  if e["diff_um2"] <= r["diff_protect_um2"] and
                  (e["ratio"] > r["fraction"] * r["Ant_b"] or
                   e["via_ratio"] > r["fraction"] * r["Ant_d"]))
    return sorted(summary["antenna_diodes"]) == want, want


def test_antenna_diode_where_metal_over_tiny_gate(antenna_pair):
    """GA and GB both carry no diffusion and the same cap plate (the old rule, diffusion
    only, put a diode on both).  GA's plate over 0.0195 um2 of gate needs a diode, GB's
    over 20 um2 does not; the estimate gives the total gate area per net."""
    s = antenna_pair["auto"]["summary"]
    est, rule = s["antenna_estimate"], s["antenna_rule"]
    assert est["GA"]["diff_um2"] == 0 and est["GB"]["diff_um2"] == 0
    assert est["GA"]["gate_um2"] == pytest.approx(0.0195)
    assert est["GB"]["gate_um2"] == pytest.approx(20.0)
    assert est["GA"]["ratio"] > rule["Ant_b"], est["GA"]
    assert est["GB"]["ratio"] < 0.1 * rule["fraction"] * rule["Ant_b"], est["GB"]
    assert s["antenna_diodes"] == ["GA"]
    assert rule["mode"] == "auto" and rule["passes"] == 2
    assert rule["over_threshold_without_diode"] == []
    assert diode_rule_holds(s)[0], diode_rule_holds(s)
    o = antenna_pair["off"]["summary"]
    assert o["antenna_diodes"] == [] and o["antenna_rule"]["passes"] == 1
    assert o["antenna_rule"]["over_threshold_without_diode"] == ["GA"]


def test_antenna_pair_drc(antenna_pair):
    """The kit's DRC is clean with the one diode the estimate asked for; with
    antenna_diodes off it reports Ant.b on the one gate of GA and nothing else, so the
    diode is needed there (and the gate of GB passes without one)."""
    a = antenna_pair["auto"]
    assert run_drc(a["gds"], os.path.join(a["dir"], "drc")) == {}
    o = antenna_pair["off"]
    counts = run_drc(o["gds"], os.path.join(o["dir"], "drc"))
    assert counts and all(k.startswith("Ant.b_") for k in counts), counts
    assert set(counts.values()) == {1} and "Ant.b_TopMetal1" in counts, counts


@pytest.mark.parametrize("key", sorted(BUILDS))
def test_antenna_diodes_follow_the_estimate(built, key):
    assert diode_rule_holds(built[key]["summary"])[0], diode_rule_holds(built[key]["summary"])


# --------------------------------------------------------------------------------------
# random netlists (tests/cases/layout/random_<seed>.cdl from make_random.py)
# --------------------------------------------------------------------------------------
def make_random():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_random", RANDOM_SCRIPT)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def random_case(seed):
    return os.path.join(CASES, "layout", "random_%d.cdl" % seed), "random_%d" % seed


def test_random_files_match_script():
    """The kept files are exactly what netlist(seed, n) gives, for the ten seeds, and no
    other random_*.cdl lies beside them."""
    mr = make_random()
    assert [s for s, _ in mr.CASES] == list(range(1, 11))
    for seed, n in mr.CASES:
        assert 40 <= n <= 80
        path, cell = random_case(seed)
        assert os.path.isfile(path), path
        assert open(path).read() == mr.netlist(seed, n), "%s differs from netlist(%d, %d)" \
            % (path, seed, n)
        assert sum(1 for ln in open(path) if ln[:1] in "MC") == n, path
    on_disk = sorted(os.path.basename(p) for p in
                     glob.glob(os.path.join(CASES, "layout", "random_*.cdl")))
    assert on_disk == sorted("random_%d.cdl" % s for s, _ in mr.CASES)
    assert mr.netlist(7, 50) == mr.netlist(7, 50) and mr.netlist(7, 50) != mr.netlist(8, 50)
    assert set(RANDOM_MISSES) <= set(RANDOM_CI)


def test_random_netlists_all_generate(tmp_path):
    """The generator accepts all ten random netlists (sign-off on some of them below)."""
    mr = make_random()
    for seed, _ in mr.CASES:
        path, cell = random_case(seed)
        d = tmp_path / cell
        d.mkdir()
        p, gds = generate(path, cell, str(d))
        assert p.returncode == 0, (cell, p.stdout + p.stderr)
        assert os.path.isfile(gds) and os.path.isfile(gds + ".json"), cell


def _random_params():
    seeds = RANDOM_CI
    if os.environ.get("IFTRIP_LAYOUT_RANDOM") == "all":
        seeds = tuple(s for s, _ in make_random().CASES)
    out = []
    for s in seeds:
        marks = ([pytest.mark.xfail(strict=False, reason=RANDOM_MISSES[s])]
                 if s in RANDOM_MISSES else [])
        out.append(pytest.param(s, marks=marks, id="random_%d" % s))
    return out


@pytest.mark.parametrize("seed", _random_params())
def test_random_signoff(tmp_path_factory, seed):
    """Generator, kit DRC (default set plus antenna, no density): 0 items, LVS match with
    all devices and ports, guard-ring PASS.  All three are checked before asserting, so
    a miss names every gate that failed."""
    path, cell = random_case(seed)
    d = str(tmp_path_factory.mktemp(cell))
    p, gds = generate(path, cell, d)
    assert p.returncode == 0, p.stdout + p.stderr
    drc = run_drc(gds, os.path.join(d, "drc"))
    ok, extracted = run_lvs(gds, path, os.path.join(d, "lvs"))
    want, want_ports = spice_devices(open(path).read())
    got, got_ports = spice_devices(extracted)
    ring = ring_check(gds)
    misses = []
    if drc:
        misses.append("DRC items %s" % drc)
    if not ok:
        misses.append("LVS mismatch")
    if got != want or got_ports != want_ports:
        misses.append("LVS devices/ports %s %s != %s %s" % (got, got_ports, want, want_ports))
    if ring.returncode != 0 or not ring.stdout.startswith("PASS"):
        misses.append("guard ring: %s" % (ring.stdout + ring.stderr).strip()[:300])
    assert not misses, "%s (run folder %s)" % ("; ".join(misses), d)


if __name__ == "__main__":  # pragma: no cover
    sys.exit(pytest.main([__file__, "-v"]))
