"""Checks on the process kit's inputs, and ngspice run folders.

Every check raises :class:`KitError` with a message that names what was
wrong (the kit name, the missing variable, the corner and the library file,
the device size and the model's range) before anything is written.

- :func:`kit_root` -- the kit's folder under ``$PDK_ROOT``; only
  ``ihp-sg13g2`` is known (tests pass the made-up name ``nokit``).
- :func:`lib_sections` / :func:`check_corner` -- a corner must be a
  ``.LIB`` section of the kit's ngspice corner library (cornerMOSlv.lib
  for MOS, cornerCAP.lib for capacitors).
- :func:`model_range` / :func:`check_device_size` -- W and L of the
  sg13_lv devices within the model's valid range, read from the header of
  cornerMOSlv.lib ("Valid range for model: L = (0.13 - 10)um,
  W = (0.15 - 10)um"). W is compared per finger (W/ng).
- :func:`prepare_run_folder` -- a folder with the kit's ngspice ``.spiceinit``
  plus ``set num_threads=1`` (one thread per run), and the environment to run
  ngspice in (``PDK=ihp-sg13g2``; the machine's ``PDK`` names another kit).
"""

from __future__ import annotations

import os
import re
import shutil
import tempfile
from pathlib import Path
from typing import Mapping

__all__ = [
    "KitError", "KIT", "KNOWN_KITS", "kit_root", "models_dir", "lib_sections",
    "check_corner", "mos_section", "model_range", "check_device_size",
    "parse_spice_number", "prepare_run_folder",
]

KIT = "ihp-sg13g2"
KNOWN_KITS = (KIT,)
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MOS_LIB = "cornerMOSlv.lib"
CAP_LIB = "cornerCAP.lib"


class KitError(ValueError):
    """Bad kit input: unknown kit, missing kit files, bad corner or size."""


def kit_root(kit: str = KIT, env: Mapping[str, str] | None = None) -> Path:
    """The kit's folder, ``$PDK_ROOT/<kit>``; checked to exist."""
    env = os.environ if env is None else env
    if kit not in KNOWN_KITS:
        raise KitError(f"unknown kit {kit!r}: this project runs on {', '.join(KNOWN_KITS)} only")
    pdk_root = env.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds "
                       f"{KIT} (export PDK_ROOT=...)")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found: {root} is not a folder (PDK_ROOT={pdk_root})")
    return root


def models_dir(root: Path) -> Path:
    d = Path(root) / "libs.tech" / "ngspice" / "models"
    if not d.is_dir():
        raise KitError(f"kit has no ngspice model folder: {d}")
    return d


_LIB_RE = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
_ENDL_RE = re.compile(r"^\s*\.endl\b\s*(\S*)", re.IGNORECASE)


def lib_sections(lib_path: Path) -> set[str]:
    """Names of the ``.LIB name`` ... ``.ENDL`` sections of a corner library.

    A ``.LIB`` line with a file and a section (an include) is not a section
    definition and is not counted. An unterminated or mismatched section is
    an error, not a partial answer.
    """
    lib_path = Path(lib_path)
    try:
        lines = lib_path.read_text(encoding="utf-8", errors="strict").splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise KitError(f"cannot read corner library {lib_path}: {e}") from None
    sections: set[str] = set()
    open_name = None
    for n, line in enumerate(lines, 1):
        m = _LIB_RE.match(line)
        if m:
            if open_name is not None:
                raise KitError(f"{lib_path}:{n}: section {m.group(1)} opens inside {open_name}")
            open_name = m.group(1)
            continue
        m = _ENDL_RE.match(line)
        if m:
            if open_name is None:
                raise KitError(f"{lib_path}:{n}: .ENDL without .LIB")
            if m.group(1) and m.group(1).lower() != open_name.lower():
                raise KitError(f"{lib_path}:{n}: .ENDL {m.group(1)} closes {open_name}")
            sections.add(open_name)
            open_name = None
    if open_name is not None:
        raise KitError(f"{lib_path}: section {open_name} is not closed by .ENDL")
    if not sections:
        raise KitError(f"{lib_path}: no .LIB sections found")
    return sections


def mos_section(mos: str, mismatch: bool = False) -> str:
    """Section name of a MOS corner: ``tt`` -> ``mos_tt`` (``mos_tt_mismatch``)."""
    return f"mos_{mos}" + ("_mismatch" if mismatch else "")


def cap_section(cap: str, mismatch: bool = False) -> str:
    """Section name of a CAP corner: ``cap_typ`` (``cap_typ_mismatch``)."""
    return cap + ("_mismatch" if mismatch else "")


def check_corner(mos: str | None = None, cap: str | None = None, mismatch: bool = False,
                 root: Path | None = None) -> tuple[str | None, str | None]:
    """Check that a MOS and/or CAP corner is a section of the kit's libraries.

    Returns the section names (``mos_ss``, ``cap_wcs``) to use in ``.lib`` lines.
    """
    root = kit_root() if root is None else Path(root)
    mdir = models_dir(root)
    out_mos = out_cap = None
    if mos is not None:
        out_mos = mos_section(mos, mismatch)
        secs = lib_sections(mdir / MOS_LIB)
        if out_mos not in secs:
            raise KitError(f"MOS corner {mos!r}: no section {out_mos} in {mdir / MOS_LIB} "
                           f"(sections: {', '.join(sorted(secs))})")
    if cap is not None:
        out_cap = cap_section(cap, mismatch)
        secs = lib_sections(mdir / CAP_LIB)
        if out_cap not in secs:
            raise KitError(f"CAP corner {cap!r}: no section {out_cap} in {mdir / CAP_LIB} "
                           f"(sections: {', '.join(sorted(secs))})")
    return out_mos, out_cap


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUM_RE = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?(m)?\s*$",
                     re.IGNORECASE)


def parse_spice_number(x) -> float:
    """``0.5u`` -> 5e-07, ``10e-6`` -> 1e-05, a float stays as it is.

    Only a scale suffix, optionally followed by ``m`` for metres (``0.5um``),
    is accepted; anything else is an error.
    """
    if isinstance(x, bool):
        raise KitError(f"not a size: {x!r}")
    if isinstance(x, (int, float)):
        return float(x)
    if not isinstance(x, str):
        raise KitError(f"not a size: {x!r}")
    m = _NUM_RE.match(x)
    if not m:
        raise KitError(f"cannot read the number {x!r}")
    val = float(m.group(1))
    if m.group(2):
        val *= _SUFFIX[m.group(2).lower()]
    elif m.group(3):
        # a bare trailing "m" is milli in SPICE
        val *= 1e-3
    return val


_RANGE_L = re.compile(r"\bL\s*=\s*\(\s*([\d.]+)\s*-\s*([\d.]+)\s*\)\s*um", re.IGNORECASE)
_RANGE_W = re.compile(r"\bW\s*=\s*\(\s*([\d.]+)\s*-\s*([\d.]+)\s*\)\s*um", re.IGNORECASE)


def model_range(root: Path | None = None) -> dict[str, tuple[float, float]]:
    """Valid W and L ranges (metres) of the lv MOS models.

    Read from the comment block of cornerMOSlv.lib that starts with
    "Valid range for model:"; the file is an error if the block is absent
    or gives more than one differing range.
    """
    root = kit_root() if root is None else Path(root)
    lib = models_dir(root) / MOS_LIB
    try:
        lines = lib.read_text(encoding="utf-8").splitlines()
    except OSError as e:
        raise KitError(f"cannot read {lib}: {e}") from None
    found: dict[str, set[tuple[float, float]]] = {"l": set(), "w": set()}
    for i, line in enumerate(lines):
        if "valid range for model" in line.lower():
            block = " ".join(lines[i:i + 2])
            for key, rx in (("l", _RANGE_L), ("w", _RANGE_W)):
                for m in rx.finditer(block):
                    found[key].add((float(m.group(1)) * 1e-6, float(m.group(2)) * 1e-6))
    for key in ("l", "w"):
        if len(found[key]) != 1:
            raise KitError(f"{lib}: expected one stated {key.upper()} range under "
                           f"'Valid range for model', found {sorted(found[key])}")
    return {k: next(iter(v)) for k, v in found.items()}


def check_device_size(model: str, w, l, ng: int = 1, root: Path | None = None,
                      ranges: Mapping[str, tuple[float, float]] | None = None) -> None:
    """Raise KitError if W (per finger, W/ng) or L is outside the model's range."""
    if model not in LV_MODELS:
        raise KitError(f"device model {model!r} is not one of {', '.join(LV_MODELS)}")
    if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
        raise KitError(f"{model}: ng must be a positive integer, got {ng!r}")
    rng = model_range(root) if ranges is None else ranges
    wv, lv = parse_spice_number(w), parse_spice_number(l)
    wf = wv / ng
    (lmin, lmax), (wmin, wmax) = rng["l"], rng["w"]
    # compare on the 1 pm scale so that 0.15u parsed from text equals 0.15e-6
    def q(x):
        return round(x * 1e12)
    if not q(lmin) <= q(lv) <= q(lmax):
        raise KitError(f"{model}: L = {lv * 1e6:g} um is outside the model's range "
                       f"{lmin * 1e6:g}-{lmax * 1e6:g} um")
    if not q(wmin) <= q(wf) <= q(wmax):
        raise KitError(f"{model}: W/ng = {wf * 1e6:g} um (W = {wv * 1e6:g} um, ng = {ng}) "
                       f"is outside the model's range {wmin * 1e6:g}-{wmax * 1e6:g} um")


def prepare_run_folder(dest, root: Path | None = None,
                       env: Mapping[str, str] | None = None, kit: str = KIT,
                       psp_osdi: str | os.PathLike | None = None) -> dict[str, str]:
    """Make ``dest`` an ngspice run folder; return the environment to run in.

    Copies the kit's ``libs.tech/ngspice/.spiceinit`` into ``dest`` and
    appends ``set num_threads=1``. The file is written under a temporary name
    and renamed, so ``dest/.spiceinit`` is either complete or absent; if
    ``dest`` did not exist and anything fails, ``dest`` is removed again.
    The returned environment is a copy of ``env`` (default: os.environ)
    with ``PDK=ihp-sg13g2`` and ``PDK_ROOT`` set.

    ``psp_osdi``: load this PSP 103 OSDI file instead of the kit's
    ``psp103.osdi`` (the project's voltage-limited build, iftrip/models.py).
    The kit's line must be found exactly once, else KitError.
    """
    env = dict(os.environ if env is None else env)
    if kit not in KNOWN_KITS:
        raise KitError(f"unknown kit {kit!r}: this project runs on {', '.join(KNOWN_KITS)} only")
    root = kit_root(kit, env) if root is None else Path(root)
    src = root / "libs.tech" / "ngspice" / ".spiceinit"
    if not src.is_file():
        raise KitError(f"kit has no ngspice .spiceinit: {src}")
    try:
        body = src.read_text(encoding="utf-8")
    except OSError as e:
        raise KitError(f"cannot read {src}: {e}") from None
    if psp_osdi is not None:
        osdi = Path(psp_osdi)
        if not osdi.is_file():
            raise KitError(f"PSP OSDI build not found: {osdi}")
        pat = re.compile(r"^osdi\s+'[^']*/psp103\.osdi'\s*$", re.M)
        if len(pat.findall(body)) != 1:
            raise KitError(f"{src}: expected exactly one 'osdi .../psp103.osdi' line to replace")
        body = pat.sub(f"* psp103.osdi replaced by iftrip.kit.prepare_run_folder\nosdi '{osdi.resolve()}'", body)
    dest = Path(dest)
    created = not dest.exists()
    tmp = None
    try:
        dest.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(prefix=".spiceinit.", suffix=".part", dir=dest)
        with os.fdopen(fd, "w", encoding="utf-8") as f:
            f.write(body)
            if not body.endswith("\n"):
                f.write("\n")
            f.write("* added by iftrip.kit.prepare_run_folder: one thread per ngspice run\n")
            f.write("set num_threads=1\n")
        os.replace(tmp, dest / ".spiceinit")
        tmp = None
    except BaseException:
        if tmp is not None and os.path.exists(tmp):
            os.unlink(tmp)
        if created and dest.exists():
            shutil.rmtree(dest, ignore_errors=True)
        raise
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(root.parent)
    return env
