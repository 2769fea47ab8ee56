"""The 16-state test (Amplifier brief, Acceptance): the transistor netlist over all
16 states of IN+, IN-, OUT+, OUT-, compared with a truth table written here in Python.

The bench (benches/templates/truth16.sp.j2) takes the product's ngspice netlist as
rendered by the main job, forces the truth table's digital inputs with ideal
sources -- IN+ and IN- are the nodes SP and SM (with SPB, SMB their complements),
OUT+ and OUT- are made by the output sense inverters from the forced analog
outputs (0.05 V for 0, 0.45 V for 1, outside the sense band) -- holds the OTA
inputs XP, XN at the Muller pair's trip point (the driver current devices' gate
bias in operation) and PDA at mid-supply, runs one operating point per state
and reads the drain current of the devices that connect to each output and to
PDA. A network "conducts" above ON_REL and "does not" below OFF_REL times the
Muller pair's trip-point current at that corner (the current the design's
current devices are sized from); anything in between is undecided and fails.

The Python table is written from the prose of the thesis "Digital-Based Analog
Processing in Nanoscale CMOS ICs for IoT Applications", chapter 4, section
4.1.1: when IN+ != IN- the pull-up of the output that must rise and the
pull-down of the other conduct, whatever OUT+ and OUT-; when IN+ = IN- the
MCswap stage is active (CM+ for (0,0), CM- for (1,1)) and both outputs are
pulled up for OUT = (0,0), pulled down for OUT = (1,1), and left in high
impedance otherwise.

Mapping to this design: SP+ / SN+ are the pull-up / pull-down networks of
OUTP (devices MDPP1, MDPP3 / MDPN1, MDPN3), SP- / SN- those of OUTN. CM+ is
the MCswap network that drives PD towards 1 (PD is the restored complement of
PDA, so it is the PDA pull-down, device MNC2); CM- the one that drives PD
towards 0 (the PDA pull-up, device MPC2).
"""

import itertools
import os
import re
import subprocess
from pathlib import Path

import pytest

from iftrip import bench, kit
from iftrip.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "iftrip_amp.spice"
# conduction thresholds relative to the Muller pair's trip-point current at the same corner
# (the driver and MCswap current devices are sized from it: an ON network carries about 2 to
# 11 times it, an OFF one less than 0.005 times it at the CI corners)
ON_REL = 0.5
OFF_REL = 0.05
VLOW, VHIGH = 0.05, 0.45
COLUMNS = ("CM+", "CM-", "SP+", "SN+", "SP-", "SN-")


def expected(in_p, in_n, out_p, out_n):
    """Truth table of the output and common-mode stages, from the thesis' prose."""
    on = dict.fromkeys(COLUMNS, False)
    if in_p != in_n:
        if in_p == 1:        # v_D > 0: OUT+ up, OUT- down
            on["SP+"] = on["SN-"] = True
        else:                # v_D < 0: OUT+ down, OUT- up
            on["SN+"] = on["SP-"] = True
        return on
    on["CM+" if in_p == 0 else "CM-"] = True
    if (out_p, out_n) == (0, 0):
        on["SP+"] = on["SP-"] = True
    elif (out_p, out_n) == (1, 1):
        on["SN+"] = on["SN-"] = True
    return on


def test_python_table_shape():
    """The independent table itself: 16 states, never a pull-up and pull-down of one output together."""
    states = list(itertools.product((0, 1), repeat=4))
    assert len(states) == 16
    for s in states:
        e = expected(*s)
        assert not (e["SP+"] and e["SN+"]) and not (e["SP-"] and e["SN-"])
        assert e["CM+"] != e["CM-"] or (s[0] != s[1] and not e["CM+"])
    # the bold rows of the thesis' table: the differential rows ignore OUT+/OUT-
    for out in itertools.product((0, 1), repeat=2):
        assert expected(1, 0, *out) == expected(1, 0, 0, 0)
        assert expected(0, 1, *out) == expected(0, 1, 0, 0)


_LINE = re.compile(r"^state (\d{4}) up_p=(\S+) (\S+) dn_p=(\S+) (\S+) up_n=(\S+) (\S+) dn_n=(\S+) (\S+) "
                   r"pda_dn=(\S+) pda_up=(\S+)$", re.M)


def run_states(corner, tmp_path, netlist=NETLIST):
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run the main job (make) first")
    spec = load_spec(ROOT / "spec" / "amplifier.yaml")
    vdd = float(spec.block["supply_v"])
    params = bench.nl.load_params()
    folder = tmp_path / f"truth16_{corner.mos}_{corner.temp_c:g}"
    env = kit.prepare_run_folder(folder)
    vx, i_cm, _ = bench.trip_point(folder, corner, params, vdd, env)
    cell, ports = bench.subckt_ports(netlist)
    states = list(itertools.product((0, 1), repeat=4))
    deck = bench.render("truth16.sp.j2", mos=corner.mos, cap=corner.cap, temp=corner.temp_c,
                        netlist=str(netlist.resolve()), vdd=vdd, ports=ports, cell=cell,
                        vlow=VLOW, vhigh=VHIGH, vx=round(vx, 6), states=states,
                        chain=bench.chain_ic(netlist, {"XP": round(vx, 6), "XN": round(vx, 6)},
                                             {"OUTP": round(vx, 6), "OUTN": round(vx, 6)}))
    (folder / "t16.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "t16.sp"], cwd=folder, env=env, capture_output=True,
                       text=True, timeout=600)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    rows = {m.group(1): [abs(float(x)) for x in m.groups()[1:]] for m in _LINE.finditer(r.stdout)}
    assert len(rows) == 16, f"parsed {len(rows)} of 16 states from ngspice's output"
    out = {}
    for s in states:
        v = rows["".join(map(str, s))]
        out[s] = {"SP+": v[0] + v[1], "SN+": v[2] + v[3], "SP-": v[4] + v[5], "SN-": v[6] + v[7],
                  "CM+": v[8], "CM-": v[9]}
    return out, i_cm


def conducts(current, i_ref, where):
    if current >= ON_REL * i_ref:
        return True
    if current <= OFF_REL * i_ref:
        return False
    pytest.fail(f"{where}: {current:.3g} A is between {OFF_REL:g} and {ON_REL:g} times the trip "
                f"current {i_ref:.3g} A: undecided")


CORNERS = load_spec(ROOT / "spec" / "amplifier.yaml").ci_corners()


@pytest.fixture(scope="module")
def states_at(tmp_path_factory):
    """The netlist's conduction over the 16 states, one ngspice run per corner, made once."""
    cache = {}

    def get(corner):
        if corner.id not in cache:
            cache[corner.id] = run_states(corner, tmp_path_factory.mktemp("truth16"))
        return cache[corner.id]
    return get


def disagreements(table, measured, i_cm):
    """Every (state, column) where the netlist's conduction differs from ``table``."""
    bad = []
    for s, cur in measured.items():
        exp = table(*s)
        for col in COLUMNS:
            got = conducts(cur[col], i_cm, f"state {s} {col}")
            if got != exp[col]:
                bad.append(f"IN+={s[0]} IN-={s[1]} OUT+={s[2]} OUT-={s[3]}: {col} "
                           f"{'conducts' if got else 'off'} ({cur[col]:.3g} A), table says "
                           f"{'ON' if exp[col] else 'OFF'}")
    return bad


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_sixteen_states(corner, states_at):
    measured, i_cm = states_at(corner)
    bad = disagreements(expected, measured, i_cm)
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("a,b,least", [("SP+", "SN+", 8), ("CM+", "CM-", 8)],
                         ids=["OUT+ pull-up and pull-down", "MCswap sense"])
def test_netlist_disagrees_with_a_table_with_swapped_columns(states_at, a, b, least):
    """A table with two columns swapped must disagree with the transistor netlist's states, so
    the comparison can fail: SP+/SN+ (the pull-up and pull-down of OUT+) differ in the 8
    differential states and in 4 of the equal-input ones; CM+/CM- (the MCswap sense
    inverted) in the 8 equal-input states."""
    def swapped(*s):
        e = expected(*s)
        e[a], e[b] = e[b], e[a]
        return e
    measured, i_cm = states_at(CORNERS[0])
    bad = disagreements(swapped, measured, i_cm)
    assert len({x.split(":")[0] for x in bad}) >= least, bad
