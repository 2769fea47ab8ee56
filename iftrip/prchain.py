"""The pseudo-resistor chain across each Cf: its structure, its device table and its DC solution.

The pseudo-resistor is a chain of ``pairs`` back-to-back pairs of diode-connected PMOS
(gate tied to drain, bodies at VDD) between the input node X and the far end O (the
output across Cf)::

    X = X0 -A0- M0 -B0- X1 -A1- M1 -B1- X2 ... -B(n-1)- Xn = O

A_k has its source on X_k and its gate and drain on M_k; B_k has its source on X(k+1)
and its gate and drain on M_k. Every M_k and every inner X_k is a floating node carrying
femtoamperes, which ngspice's own operating point does not resolve (benches/lowfreq.yaml).
So ngspice never solves them here: it tabulates ONE device with both terminals driven
(benches/templates/lowfreq_prdev.sp.j2, every node of the deck driven), and this module
solves the chain from the table by shooting along it:

* the shooting variable is V(M0); device A0's currents at (V_x, V(M0)) give the current
  that enters the chain at X and the current A0 draws at M0;
* KCL at M0 fixes the current B0 draws at M0, which fixes V(X1) (B0's current at its
  gate/drain falls monotonically as its source X1 rises); KCL at X1 fixes A1's source
  current, which fixes V(M1) (A1's source current falls monotonically as its gate/drain
  rises); and so on to V(Xn);
* V(M0) is found where the computed V(Xn) equals the far end's voltage.

Every device also draws current from its body (the N-well at VDD), so a device's source
and drain currents differ: the table holds both and KCL uses the right one at each node.
With one pair this is the same problem iftrip.lowfreq solved before with its middle-node
table; tests/test_prchain.py checks the two against each other.

The table is read by bilinear interpolation on a uniform grid (the currents change by
e per n U_T, about 30 to 40 mV, and the grid step is a few millivolts). A root that the
grid does not bracket fails (no extrapolation).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq


class ChainError(RuntimeError):
    """The chain's structure, its table or its solution cannot be decided."""


# ------------------------------------------------------------------ structure

@dataclass(frozen=True)
class Chain:
    """A pseudo-resistor chain read from the netlist: device names in order (A0, B0, A1,
    B1, ...), its internal nodes in order (M0, X1, M1, ..., M(n-1)), its two ends, size."""
    devices: tuple[str, ...]
    nodes: tuple[str, ...]
    start: str
    end: str
    w_um: float
    l_um: float
    m: int

    @property
    def pairs(self) -> int:
        return len(self.devices) // 2


def find_chain(devices, node: str) -> Chain:
    """The chain that starts on ``node``, from parsed netlist devices (iftrip.netlist.parse:
    ``kind``, ``name``, ``nets`` = (d, g, s, b), ``w_um``, ``l_um``, ``m``).

    A chain device is a PMOS whose gate is tied to its drain. From ``node``: the one chain
    device whose source is on it (A0); its gate/drain node M0 must carry exactly one other
    chain device (B0, gate/drain on M0); B0's source is the next node, which continues the
    chain when it carries exactly one more chain device with its source there and nothing
    else, and ends it otherwise. All devices must be of one size."""
    diodes = [d for d in devices if d.kind == "pmos" and d.nets[0] == d.nets[1]]
    used = set()
    order, inner = [], []
    x = node
    for _ in range(1000):                      # bounded: a chain of at most 1000 pairs
        a = [d for d in diodes if d.nets[2] == x and d.name not in used and d.nets[0] != x]
        if len(a) != 1:
            if not order:
                raise ChainError(f"no pseudo-resistor device with its source on {node} "
                                 f"({len(a)} found)")
            raise ChainError(f"node {x}: {len(a)} chain devices with their source on it (one expected)")
        a = a[0]
        m = a.nets[0]
        b = [d for d in diodes if d.nets[0] == m and d is not a]
        if len(b) != 1:
            raise ChainError(f"the pseudo-resistor's middle node {m} has {len(b)} partner devices "
                             f"(one expected)")
        b = b[0]
        others = [d for d in devices if m in d.nets and d is not a and d is not b]
        if others:
            raise ChainError(f"the pseudo-resistor's middle node {m} also carries {others[0].name}")
        used |= {a.name, b.name}
        order += [a.name, b.name]
        inner.append(m)
        nxt = b.nets[2]
        on_next = [d for d in devices if nxt in d.nets and d is not b]
        cont = [d for d in on_next if d in diodes and d.nets[2] == nxt and d.name not in used]
        if len(on_next) == 1 and len(cont) == 1:
            inner.append(nxt)
            x = nxt
            continue
        sizes = {(d.w_um, d.l_um, d.m) for d in devices if d.name in used}
        if len(sizes) != 1:
            raise ChainError(f"the pseudo-resistor's devices differ in size: {sorted(sizes)}")
        w, l, mm = sizes.pop()
        return Chain(tuple(order), tuple(inner), node, nxt, w, l, mm)
    raise ChainError(f"the pseudo-resistor chain from {node} does not end")


# ------------------------------------------------------------------ table

@dataclass
class Table:
    """Currents of one chain device on a uniform grid: ``i_s[j, k]`` from the source node
    into the device's source, ``i_d[j, k]`` from the drain node into its gate and drain, at
    source voltage v[j] and gate/drain voltage v[k] (A per device)."""
    v0: float
    step: float
    n: int
    i_s: np.ndarray
    i_d: np.ndarray

    @property
    def v(self) -> np.ndarray:
        return self.v0 + self.step * np.arange(self.n)

    @property
    def lo(self) -> float:
        return self.v0

    @property
    def hi(self) -> float:
        return self.v0 + self.step * (self.n - 1)

    def _at(self, arr, vs: float, vd: float) -> float:
        fs = (vs - self.v0) / self.step
        fd = (vd - self.v0) / self.step
        if not (-1e-9 <= fs <= self.n - 1 + 1e-9 and -1e-9 <= fd <= self.n - 1 + 1e-9):
            raise ChainError(f"table read outside its grid ({vs:.4f}, {vd:.4f} V; grid "
                             f"{self.lo:g} to {self.hi:g} V)")
        j = min(max(int(math.floor(fs)), 0), self.n - 2)
        k = min(max(int(math.floor(fd)), 0), self.n - 2)
        u, t = fs - j, fd - k
        return float((1 - u) * ((1 - t) * arr[j, k] + t * arr[j, k + 1])
                     + u * ((1 - t) * arr[j + 1, k] + t * arr[j + 1, k + 1]))

    def src(self, vs: float, vd: float) -> float:
        return self._at(self.i_s, vs, vd)

    def drn(self, vs: float, vd: float) -> float:
        return self._at(self.i_d, vs, vd)


def table_from_wrdata(data: np.ndarray, v0: float, step: float, n: int, scale: float) -> Table:
    """Table from the rows of ``wrdata dc_prdev.txt i(vas) i(vad)`` of the device deck
    (inner sweep VD, outer VS: row r = j * n + k), currents divided by ``scale`` (the
    device multiplier). Checks the grid and the row count."""
    if data.ndim != 2 or data.shape != (n * n, 3):
        raise ChainError(f"device table: {data.shape} values, {(n * n, 3)} expected")
    vd = data[:n, 0]
    if not np.allclose(vd, v0 + step * np.arange(n), atol=1e-9):
        raise ChainError("device table: the inner sweep is not the grid asked for")
    if not np.all(np.isfinite(data)):
        raise ChainError("device table: a value is not finite")
    i_s = data[:, 1].reshape(n, n) / scale
    i_d = data[:, 2].reshape(n, n) / scale
    return Table(v0, step, n, i_s, i_d)


# ------------------------------------------------------------------ solution

def _root_decreasing(f, target: float, lo: float, hi: float) -> tuple[float, int]:
    """V in [lo, hi] with f(V) = target for f falling in V. Returns (V, 0), or the end
    (lo, -1) / (hi, +1) when the target lies above f(lo) / below f(hi)."""
    flo, fhi = f(lo) - target, f(hi) - target
    if flo <= 0:
        return lo, -1
    if fhi >= 0:
        return hi, +1
    return brentq(lambda x: f(x) - target, lo, hi, xtol=1e-9, rtol=1e-12, maxiter=200), 0


def _shoot(t: Table, pairs: int, v_x: float, v_m0: float) -> tuple[float, list[float], float, int]:
    """From V(X) and V(M0) along the chain: (V(Xn), internal node voltages, current into
    the chain at X, clamp flag: 0, or +-1 when a node left the grid on that side)."""
    lo, hi = t.lo, t.hi
    i_in = t.src(v_x, v_m0)
    nodes = []
    vx, vm = v_x, v_m0
    for k in range(pairs):
        nodes.append(vm)
        need = -t.drn(vx, vm)                 # KCL at M_k: B_k draws what A_k does not
        vx_next, c = _root_decreasing(lambda s: t.drn(s, vm), need, lo, hi)
        if c:
            return (hi if c > 0 else lo), nodes, i_in, c
        if k == pairs - 1:
            return vx_next, nodes, i_in, 0
        nodes.append(vx_next)
        need = -t.src(vx_next, vm)            # KCL at X_(k+1): A_(k+1) takes what B_k gives
        vm, c = _root_decreasing(lambda g: t.src(vx_next, g), need, lo, hi)
        if c:
            # A_(k+1)'s gate/drain would leave the grid: on the low side the chain beyond
            # carries more current than any in-grid state, i.e. the far end lies lower
            return (lo if c < 0 else hi), nodes, i_in, c
        vx = vx_next
    raise ChainError("unreachable")


@dataclass
class Solution:
    v_x: float
    v_o: float
    i_into_x: float             # current the chain puts INTO the input node (A)
    nodes: list                 # internal node voltages, in Chain.nodes order
    v_m0: float
    v_residual: float = 0.0     # V(Xn) - v_o of the solution taken


def nearer(ra: tuple, rb: tuple) -> tuple:
    """Of the two ends of the final bracket (each (V(Xn) - v_o, ...) as solve's shooting
    gives it), the one whose far end lies nearer v_o: the least |residual|; a tie keeps
    ``ra``."""
    return ra if abs(ra[0]) <= abs(rb[0]) else rb


def currents_differ(ia: float, ib: float, i_rel: float, i_abs: float) -> bool:
    """True when the input currents at the two ends of the bracket differ by more than
    ``i_rel`` of the larger magnitude, or ``i_abs``, whichever is more (the current is then
    not decided)."""
    return abs(ia - ib) > max(i_rel * max(abs(ia), abs(ib)), i_abs)


def solve(t: Table, pairs: int, v_x: float, v_o: float, scan: int = 81, bisect: int = 80,
          i_rel: float = 1e-3, i_abs: float = 1e-19, guess: float | None = None) -> Solution:
    """The chain's DC state with its ends at v_x and v_o.

    V(M0) is scanned over the grid (``scan`` points), the first sign change of
    V(Xn) - v_o is bisected (``bisect`` halvings, bounded). Where a device of the chain
    is saturated (reversed, its source below its gate and drain by more than a few U_T),
    its current hardly depends on the voltage across it, so V(Xn) jumps steeply with
    V(M0) and the far end is met only to within what the bisection resolves; what the
    chain carries is what matters, and it is taken where the two ends of the final
    bracket agree on the input current within ``i_rel`` (or ``i_abs``), else the solution
    fails. The far end's residual is recorded (Solution.v_residual). With ``guess`` (a
    neighbouring solution's V(M0)) a bracket is first sought in steps growing from it
    (bounded by the grid); without a sign change there, the whole grid is scanned."""
    if not (t.lo - 1e-9 <= v_x <= t.hi + 1e-9 and t.lo - 1e-9 <= v_o <= t.hi + 1e-9):
        raise ChainError(f"chain ends {v_x:.4f} / {v_o:.4f} V outside the table's grid")
    v_x, v_o = min(max(v_x, t.lo), t.hi), min(max(v_o, t.lo), t.hi)

    def g(vm):
        vn, nodes, i_in, c = _shoot(t, pairs, v_x, vm)
        return vn - v_o, nodes, i_in, c
    idx = []
    if guess is not None:
        offs = [0.0] + [s * d for d in (0.002, 0.005, 0.01, 0.02, 0.05) for s in (-1, 1)]
        ms = np.array(sorted({min(max(guess + o, t.lo), t.hi) for o in offs}))
        gs = np.array([g(m)[0] for m in ms])
        idx = np.where((gs[:-1] < 0) & (gs[1:] >= 0) | (gs[:-1] > 0) & (gs[1:] <= 0))[0]
    if len(idx) == 0:
        ms = np.linspace(t.lo, t.hi, scan)
        gs = np.array([g(m)[0] for m in ms])
        idx = np.where((gs[:-1] < 0) & (gs[1:] >= 0) | (gs[:-1] > 0) & (gs[1:] <= 0))[0]
    if len(idx) == 0:
        raise ChainError(f"chain from {v_x:.4f} V to {v_o:.4f} V: no state inside the grid "
                         f"(far end reached {gs.min() + v_o:.4f} to {gs.max() + v_o:.4f} V)")
    k = int(idx[0])
    a, b = float(ms[k]), float(ms[k + 1])
    ga, gb = gs[k], gs[k + 1]
    for _ in range(bisect):
        if ga == 0 or gb == 0 or b - a <= 1e-13:
            break
        mid = 0.5 * (a + b)
        gm = g(mid)[0]
        if (gm < 0) == (ga < 0):
            a, ga = mid, gm
        else:
            b, gb = mid, gm
    ra, rb = g(a), g(b)
    best = nearer(ra, rb)
    ia, ib = ra[2], rb[2]
    if currents_differ(ia, ib, i_rel, i_abs):
        raise ChainError(f"chain from {v_x:.4f} V to {v_o:.4f} V: the input current is not decided "
                         f"({ia:.4g} against {ib:.4g} A at the two ends of the bracket)")
    sol = Solution(v_x, v_o, -0.5 * (ia + ib), best[1], 0.5 * (a + b))
    sol.v_residual = float(best[0])
    return sol


def iv(t: Table, pairs: int, v_x, v_o: float) -> np.ndarray:
    """Current INTO the input node from the chain at each v_x (far end at v_o); each
    point's search starts from its neighbour's solution."""
    out, guess = [], None
    for x in v_x:
        sol = solve(t, pairs, float(x), v_o, guess=guess)
        out.append(sol.i_into_x)
        guess = sol.v_m0
    return np.array(out)


def conductance(t: Table, pairs: int, v_x: float, v_o: float, dv: float,
                i_floor: float = 0.0) -> tuple[float, float]:
    """Small-signal conductances at (v_x, v_o) by central differences of +/- dv:
    (G_out, G_in) = (d i_into_x / d v_o, -d i_into_x / d v_x), both positive for a resistor.
    A difference of the two currents within ``i_floor`` (the table's resolution) is not
    resolved and gives 0 (a saturated chain, or currents at the models' numerical floor);
    a negative conductance beyond it fails."""
    d_out = solve(t, pairs, v_x, v_o + dv).i_into_x - solve(t, pairs, v_x, v_o - dv).i_into_x
    d_in = -(solve(t, pairs, v_x + dv, v_o).i_into_x - solve(t, pairs, v_x - dv, v_o).i_into_x)
    if d_out < -i_floor or d_in < -i_floor:
        raise ChainError(f"pseudo-resistor chain: negative conductance at {v_x:.4f} V "
                         f"(G_out {d_out / (2 * dv):.3g}, G_in {d_in / (2 * dv):.3g} S)")
    g_out = d_out / (2 * dv) if d_out > i_floor else 0.0
    g_in = d_in / (2 * dv) if d_in > i_floor else 0.0
    return g_out, g_in
