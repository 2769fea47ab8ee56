"""Small file helpers shared by the benches (iftrip.bench, iftrip.drift, iftrip.acnet,
iftrip.lowfreq): a result file written whole or not at all, run folders marked when a
bench fails, and a number read strictly from a simulator's output."""

from __future__ import annotations

import json
import math
import os
from pathlib import Path

FAILED_MARK = "BENCH_FAILED"


def write_json_atomic(out, data) -> None:
    """Write ``data`` as JSON to ``out`` under a temporary name and rename it, so that
    ``out`` is either complete or absent."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(out.suffix + ".part")
    tmp.write_text(json.dumps(data, indent=1), encoding="utf-8")
    os.replace(tmp, out)


def mark_failed(folders, failures, what: str) -> None:
    """Mark every existing run folder of a failed bench: its ``result.json`` removed and a
    ``BENCH_FAILED`` file naming the failures (``[{"corner": ..., "error": ...}]``)."""
    note = f"{what} failed; no result file was written:\n" + "\n".join(
        f"{x['corner']}: {x['error']}" for x in failures) + "\n"
    for folder in folders:
        folder = Path(folder)
        if folder.is_dir():
            (folder / "result.json").unlink(missing_ok=True)
            (folder / FAILED_MARK).write_text(note, encoding="utf-8")


def finite_float(text: str, what: str, where: str, error=ValueError) -> float:
    """``text`` as a finite number, else ``error`` naming ``what`` and ``where``."""
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise error(f"{where}: unparsed {what} {text!r}") from None
    if not math.isfinite(v):
        raise error(f"{where}: {what} is not finite ({text!r})")
    return v
