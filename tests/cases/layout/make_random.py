#!/usr/bin/env python3
"""Random netlists for the layout generator (written by the project; not circuits).

``netlist(seed, n_devices)`` returns the CDL text of one ``.SUBCKT random_<seed>`` that
``layout/gen_layout.py`` accepts (see "Input it accepts" in layout/README.md):

* ``n_devices`` device lines in all: MOS lines ``sg13_lv_nmos`` / ``sg13_lv_pmos`` and
  between 2 and ``n_devices // 8`` ``cap_cmim`` lines, in random order;
* MOS W from 0.15 to 10 um and L from 0.13 to 20 um, both on the 5 nm grid (mostly
  small, some wide or long), m and ng not written (1);
* every NMOS bulk on VSS, every PMOS bulk on VDD;
* caps with w and l from 2.5 to 12 um on the 5 nm grid (unit area at most 144 um2,
  below the 5625 um2 of MIM.g) and ``m`` from 1 to 6; TOP on a signal net, BOT on a
  signal net, VSS or VDD, never the same net as TOP;
* 2 to 6 signal ports ``P1..`` plus ``VDD VSS``, each signal port on the gate or drain
  of its own MOS line, so no port is left unconnected; a MOS never has D = S.

Only ``random.Random(seed)`` is used (no global random state), so the text depends on
(seed, n_devices) alone.  ``CASES`` lists the ten netlists kept as
``tests/cases/layout/random_<seed>.cdl``: seeds 1 to 10, as they came, with device
counts spread over 40..80.  Run this file to (re)write them, or with ``--check`` to
compare them with what ``netlist`` gives (exit 1 on a difference);
tests/test_layout_gen.py makes the same comparison.
"""

import os
import random
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

SEEDS = tuple(range(1, 11))


def n_devices_for(seed):
    """Device count of the kept case of a seed: 40 for seed 1 up to 80 for seed 10."""
    return 40 + (40 * (seed - 1)) // 9


CASES = tuple((s, n_devices_for(s)) for s in SEEDS)


def path_for(seed):
    return os.path.join(HERE, "random_%d.cdl" % seed)


def _um(nm):
    return "%gu" % (nm / 1000.0)


def _grid(rng, lo_nm, hi_nm):
    return 5 * rng.randint(lo_nm // 5, hi_nm // 5)


def _mos_w(rng):
    r = rng.random()
    if r < 0.55:
        return _grid(rng, 150, 1000)
    if r < 0.85:
        return _grid(rng, 1000, 3000)
    return _grid(rng, 3000, 10000)


def _mos_l(rng):
    r = rng.random()
    if r < 0.55:
        return _grid(rng, 130, 500)
    if r < 0.85:
        return _grid(rng, 500, 2000)
    return _grid(rng, 2000, 20000)


def netlist(seed, n_devices):
    """CDL text of one random subcircuit ``random_<seed>`` with ``n_devices`` lines."""
    if not isinstance(n_devices, int) or n_devices < 10:
        raise ValueError("n_devices must be an integer of at least 10")
    rng = random.Random(seed)
    ports = ["P%d" % (i + 1) for i in range(rng.randint(2, 6))]
    internal = ["N%d" % (i + 1) for i in range(max(4, n_devices // 3))]
    signals = ports + internal
    n_caps = rng.randint(2, n_devices // 8)
    kinds = ["cap"] * n_caps + [rng.choice(("nmos", "pmos"))
                                for _ in range(n_devices - n_caps)]
    rng.shuffle(kinds)

    def signal(exclude=()):
        return rng.choice([s for s in signals if s not in exclude])

    devs = []
    for kind in kinds:
        if kind == "cap":
            top = signal()
            r = rng.random()
            bot = "VSS" if r < 0.3 else "VDD" if r < 0.35 else signal(exclude=(top,))
            devs.append({"kind": kind, "TOP": top, "BOT": bot,
                         "w": _grid(rng, 2500, 12000), "l": _grid(rng, 2500, 12000),
                         "m": rng.randint(1, 6)})
            continue
        own, other = ("VSS", "VDD") if kind == "nmos" else ("VDD", "VSS")
        r = rng.random()
        g = own if r < 0.03 else other if r < 0.06 else signal()
        s = own if rng.random() < 0.45 else signal()
        r = rng.random()
        d = other if r < 0.03 else signal(exclude=(s,))
        devs.append({"kind": kind, "D": d, "G": g, "S": s, "B": own,
                     "w": _mos_w(rng), "l": _mos_l(rng)})
    # every signal port on the gate or drain of its own MOS line
    mos = [i for i, dv in enumerate(devs) if dv["kind"] != "cap"]
    for port, i in zip(ports, rng.sample(mos, len(ports))):
        dv = devs[i]
        if rng.random() < 0.5 or dv["S"] == port:
            dv["G"] = port
        else:
            dv["D"] = port

    counts = {"nmos": 0, "pmos": 0, "cap": 0}
    body = []
    for dv in devs:
        counts[dv["kind"]] += 1
        if dv["kind"] == "cap":
            body.append("C%d %s %s cap_cmim w=%s l=%s m=%d"
                        % (counts["cap"], dv["TOP"], dv["BOT"], _um(dv["w"]), _um(dv["l"]),
                           dv["m"]))
        else:
            body.append("M%s%d %s %s %s %s sg13_lv_%s W=%s L=%s"
                        % ("N" if dv["kind"] == "nmos" else "P", counts[dv["kind"]],
                           dv["D"], dv["G"], dv["S"], dv["B"], dv["kind"], _um(dv["w"]),
                           _um(dv["l"])))
    cell = "random_%d" % seed
    head = ["* Random netlist for the layout generator, written by",
            "* tests/cases/layout/make_random.py netlist(seed=%d, n_devices=%d):"
            % (seed, n_devices),
            "* %d NMOS, %d PMOS and %d cap_cmim device lines.  Not a circuit; every line is the script's output."
            % (counts["nmos"], counts["pmos"], counts["cap"]),
            ".SUBCKT %s %s VDD VSS" % (cell, " ".join(ports))]
    return "\n".join(head + body + [".ENDS %s" % cell, ""])


def main(argv):
    check = "--check" in argv
    bad = 0
    for seed, n in CASES:
        text = netlist(seed, n)
        p = path_for(seed)
        if check:
            if not os.path.isfile(p) or open(p).read() != text:
                print("differs: %s" % p)
                bad += 1
        else:
            with open(p, "w") as f:
                f.write(text)
            print("wrote %s (%d devices)" % (p, n))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
