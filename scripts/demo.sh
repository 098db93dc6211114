#!/usr/bin/env bash
# make demo: one 8-bit conversion of VIN = VCM + 0.4 V (1/2 of full scale) on transistors at the
# typical corner (every analog leaf extracted, the parents schematic; the control co-simulated in
# Icarus); prints its code.
set -euo pipefail
cd "$(dirname "$0")/.."
out=$(signoff sim signoff/invslope.toml demo --corner tt)
echo "$out" | grep -v '^Not a sign-off' || true
code=$(echo "$out" | sed -n 's/.*demo_code=\([0-9.e+-]*\).*/\1/p' | head -1)
if [ -z "$code" ]; then
  echo "demo: no code came out of the run (see build/signoff/invslope.sim.demo/)" >&2
  exit 1
fi
printf 'invslope demo, 8-bit, VIN - VCM = 0.4 V, tt: CODE = %.0f (ideal 128)\n' "$code"
