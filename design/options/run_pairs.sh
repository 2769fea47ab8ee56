#!/usr/bin/env bash
# The low-frequency analysis (iftrip.lowfreq, all 15 MOS-corner/temperature points, every
# CAP corner) of the block with the pseudo-resistor chain at other numbers of pairs, for the
# comparison in design/lowfreq-fix.md. Usage (from the repository root, after `make netlist
# models layout`):  bash design/options/run_pairs.sh 1 2 4 8
# Writes build/options/pairs<N>/lowfreq.json and its log; each variant's params are the
# design's with pres.pairs replaced, nothing else.
set -euo pipefail
PY=${PY:-.venv/bin/python}
JOBS=${JOBS:-2}
for n in "$@"; do
  d=build/options/pairs$n
  rm -rf "$d" && mkdir -p "$d"
  sed -E "s/^(pres: +\{w: [0-9.]+, l: [0-9.]+, pairs: )[0-9]+\}/\1$n}/" design/params.yaml > "$d/params.yaml"
  grep -q "pairs: $n}" "$d/params.yaml" || { echo "run_pairs: could not set pairs=$n" >&2; exit 1; }
  $PY -m iftrip.netlist --params "$d/params.yaml" --mode sim --out "$d/iftrip_amp.spice"
  ( $PY -m iftrip.lowfreq --spec spec/amplifier.yaml --netlist "$d/iftrip_amp.spice" \
      --layout-json build/layout/iftrip_amp.gds.json --out "$d/lowfreq.json" --run-root "$d/runs" \
      --jobs "$JOBS" > "$d/lowfreq.log" 2>&1 || true ) &
done
wait
for n in "$@"; do
  d=build/options/pairs$n
  echo "pairs=$n: $(grep -E '^lowfreq: (gain|operating|FAIL)' "$d/lowfreq.log" | tr '\n' ' ')"
done
