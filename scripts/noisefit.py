#!/usr/bin/env python3
"""OTA input noise from an ngspice .noise spectrum: rms over 1 Hz-10 kHz and the 1/f corner.

Post script of the ota_noise bench. It reads the input-referred noise density that the deck wrote
with wrdata (two columns: frequency in Hz, density in V/sqrt(Hz)), by default
$SIGNOFF_DIR/ota_noise_spectrum.dat, or the file named as the first argument, and prints

    vn_1_10k_uv = X    rms input noise from 1 Hz to 10 kHz, in uV
    corner_hz = Y      the 1/f corner A/B of the fit S(f) = A/f + B over 1 Hz-10 kHz, in Hz

Both are estimates from .noise, i.e. small-signal noise at one operating point: ngspice has no
periodic noise analysis. The kit's flicker exponent is not exactly 1 (ef = 0.84-0.88), so A/f + B
is a fit, and the corner is where its two parts are equal.

Integration: between two neighbouring points the density S = vn^2 is taken as a power law
S_i * (f / f_i)^k, which is exact for both a 1/f part and a white part, and integrated in closed
form; the band edges are interpolated the same way.
Fit: least squares of the relative error, sum(((A/f + B) - S) / S)^2 over the points in the band,
which weighs each point of a log-spaced sweep alike across the decades.

Exits non-zero, printing no figure, on a missing, empty or garbled file, on a spectrum that does
not cover 1 Hz-10 kHz, or on a fit without a positive 1/f and white part.
"""
import math
import os
import sys

F_LO = 1.0
F_HI = 1.0e4
SPECTRUM_NAME = "ota_noise_spectrum.dat"


class SpectrumError(Exception):
    """The spectrum file is missing, empty, garbled, or does not fit the method."""


def read_spectrum(path):
    """Return (freqs, densities) from a wrdata file: 'f vn' per line, vn in V/sqrt(Hz)."""
    if not os.path.isfile(path):
        raise SpectrumError(f"no spectrum file: {path}")
    freqs, dens = [], []
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise SpectrumError(f"{path}:{lineno}: expected 2 columns, got {len(fields)}")
            try:
                f, v = float(fields[0]), float(fields[1])
            except ValueError:
                raise SpectrumError(f"{path}:{lineno}: not a number: {line.strip()!r}") from None
            if not (math.isfinite(f) and math.isfinite(v)) or f <= 0 or v <= 0:
                raise SpectrumError(f"{path}:{lineno}: frequency and density must be positive: {line.strip()!r}")
            if freqs and f <= freqs[-1]:
                raise SpectrumError(f"{path}:{lineno}: frequencies must rise")
            freqs.append(f)
            dens.append(v)
    if len(freqs) < 2:
        raise SpectrumError(f"{path}: empty spectrum ({len(freqs)} points)")
    return freqs, dens


def _slope(f0, s0, f1, s1):
    return math.log(s1 / s0) / math.log(f1 / f0)


def _segment(f0, s0, f1, s1):
    """Integral of the power law through (f0, s0) and (f1, s1) from f0 to f1."""
    k = _slope(f0, s0, f1, s1)
    r = math.log(f1 / f0)
    if abs(k + 1.0) < 1e-9:
        return s0 * f0 * r
    return s0 * f0 * math.expm1((k + 1.0) * r) / (k + 1.0)


def _at(freqs, psd, f):
    """Power-law (log-log) interpolation of the density at f, inside the sweep."""
    for i in range(len(freqs) - 1):
        if freqs[i] <= f <= freqs[i + 1]:
            k = _slope(freqs[i], psd[i], freqs[i + 1], psd[i + 1])
            return psd[i] * (f / freqs[i]) ** k
    raise SpectrumError(f"{f:g} Hz lies outside the sweep")


def band(freqs, dens, f_lo=F_LO, f_hi=F_HI):
    """Points of S = vn^2 from f_lo to f_hi, with the edges interpolated in."""
    tol = 1e-9
    if freqs[0] > f_lo * (1 + tol) or freqs[-1] < f_hi * (1 - tol):
        raise SpectrumError(
            f"spectrum covers {freqs[0]:g}-{freqs[-1]:g} Hz, not {f_lo:g}-{f_hi:g} Hz")
    psd = [v * v for v in dens]
    lo = min(max(f_lo, freqs[0]), freqs[-1])
    hi = max(min(f_hi, freqs[-1]), freqs[0])
    bf = [lo] + [f for f in freqs if lo * (1 + tol) < f < hi * (1 - tol)] + [hi]
    bs = [_at(freqs, psd, f) for f in bf]
    return bf, bs


def integrate(bf, bs):
    """Integral of the density over the band points (V^2)."""
    return sum(_segment(bf[i], bs[i], bf[i + 1], bs[i + 1]) for i in range(len(bf) - 1))


def fit_flicker_white(bf, bs):
    """Least squares of the relative error of A/f + B; returns (A, B)."""
    # rows: [1/(f S), 1/S] . [A, B] = 1
    s11 = s12 = s22 = r1 = r2 = 0.0
    for f, s in zip(bf, bs):
        x1, x2 = 1.0 / (f * s), 1.0 / s
        s11 += x1 * x1
        s12 += x1 * x2
        s22 += x2 * x2
        r1 += x1
        r2 += x2
    det = s11 * s22 - s12 * s12
    if det <= 0 or not math.isfinite(det):
        raise SpectrumError("fit is singular: too few distinct points in the band")
    a = (r1 * s22 - r2 * s12) / det
    b = (s11 * r2 - s12 * r1) / det
    if a <= 0 or b <= 0:
        raise SpectrumError(f"fit has no positive 1/f and white part: A = {a:g}, B = {b:g}")
    return a, b


def analyse(path):
    """Return (rms noise 1 Hz-10 kHz in V, 1/f corner in Hz) for a spectrum file."""
    freqs, dens = read_spectrum(path)
    bf, bs = band(freqs, dens)
    vn = math.sqrt(integrate(bf, bs))
    a, b = fit_flicker_white(bf, bs)
    return vn, a / b


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            print("noisefit: give a spectrum file or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(run_dir, SPECTRUM_NAME)
    try:
        vn, corner = analyse(path)
    except SpectrumError as err:
        print(f"noisefit: {err}", file=sys.stderr)
        return 1
    print(f"vn_1_10k_uv = {vn * 1e6:.4f}")
    print(f"corner_hz = {corner:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
