#!/usr/bin/env python3
import sys

import numpy as np

# Step spread allowed in a uniform ramp: 0.1 % of the step, plus the harness's printed digits.
STEP_TOLERANCE = 1e-3
PRINT_TOLERANCE = 2e-9


class RampError(Exception):
    pass


def read_conversions(path):
    """MODE, VIN and CODE of every 'conv K MODE VIN CODE OVR UNR' line of a harness log."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as err:
        raise RampError(f"cannot read {path}: {err.strerror}")

    modes, vins, codes = [], [], []
    declared = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if fields[0] == "conv" and len(fields) == 7:
            try:
                k, mode, vin, code, ovr, unr = (int(fields[1]), int(fields[2]), float(fields[3]),
                                                int(fields[4]), int(fields[5]), int(fields[6]))
            except ValueError:
                raise RampError(f"{path}:{number}: garbled line: {text}")
            if (k != len(codes) + 1 or mode not in (0, 1) or ovr not in (0, 1)
                    or unr not in (0, 1) or not 0 <= code < (1024 if mode else 256)
                    or not np.isfinite(vin)):
                raise RampError(f"{path}:{number}: garbled line: {text}")
            modes.append(mode)
            vins.append(vin)
            codes.append(code)
        elif len(fields) == 3 and fields[:2] == ["conversions", "="] and fields[2].isdigit():
            declared = int(fields[2])
        else:
            raise RampError(f"{path}:{number}: garbled line: {text}")

    if not codes:
        raise RampError(f"{path}: no conversions")
    if declared is not None and declared != len(codes):
        raise RampError(f"{path}: {len(codes)} conversions listed, {declared} declared")
    if len(set(modes)) != 1:
        raise RampError(f"{path}: the ramp mixes 8-bit and 10-bit conversions")
    return modes[0], np.array(vins), np.array(codes)


def histogram(vin, code):
    """DNL of every inner code and INL at its upper transition (first entry: the lower one)."""
    step = np.diff(vin)
    if len(step) == 0 or np.any(step <= 0):
        raise RampError("the ramp does not rise at every step")
    mean_step = step.mean()
    if np.max(np.abs(step - mean_step)) > STEP_TOLERANCE * mean_step + PRINT_TOLERANCE:
        raise RampError("the ramp's steps are not uniform")

    counts = np.bincount(code - code.min())
    inner = counts[1:-1]
    if len(inner) < 2:
        raise RampError("fewer than two codes between the end codes")

    # DNL = n(k) / mean(n) - 1 over the inner codes, and INL, their running sum, is 0 at both ends.
    dnl = inner / inner.mean() - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return dnl, inl


def main(argv):
    if len(argv) != 2:
        print("usage: inl.py HARNESS_LOG", file=sys.stderr)
        return 2
    try:
        mode, vin, code = read_conversions(argv[1])
        dnl, inl = histogram(vin, code)
    except RampError as err:
        print(f"inl.py: {err}", file=sys.stderr)
        return 1
    bits = 10 if mode else 8
    print(f"inl{bits}_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl{bits}_lsb = {np.max(np.abs(dnl)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
