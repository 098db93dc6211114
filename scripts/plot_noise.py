#!/usr/bin/env python3
"""Generates doc/ota_noise.png: the OTA's input noise density against frequency at tt, from the
ota_noise bench's .noise spectrum, with the fitted 1/f and white lines of scripts/noisefit.py.

    python3 scripts/plot_noise.py [SPECTRUM] [PNG]

SPECTRUM defaults to the tt run of `signoff sim signoff/invslope.toml ota_noise --corner tt`,
PNG to doc/ota_noise.png. The figure is an estimate from .noise (no periodic noise analysis).
"""
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noisefit  # noqa: E402

DEFAULT_SPECTRUM = "build/signoff/invslope.sim.ota_noise/spec/ota_noise/tt/ota_noise_spectrum.dat"
DEFAULT_PNG = "doc/ota_noise.png"


def main(argv):
    src = argv[1] if len(argv) > 1 else DEFAULT_SPECTRUM
    dst = argv[2] if len(argv) > 2 else DEFAULT_PNG
    freqs, dens = noisefit.read_spectrum(src)
    bf, bs = noisefit.band(freqs, dens)
    a, b = noisefit.fit_flicker_white(bf, bs)
    vn = math.sqrt(noisefit.integrate(bf, bs))
    corner = a / b

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    ax.loglog(freqs, [v * 1e9 for v in dens], "k", lw=1.6, label="input noise, .noise (tt)")
    ax.loglog(freqs, [math.sqrt(a / f) * 1e9 for f in freqs], "C0--", lw=1,
              label=f"fit 1/f part, A = {a:.3g} V$^2$")
    ax.loglog(freqs, [math.sqrt(b) * 1e9] * len(freqs), "C1--", lw=1,
              label=f"fit white part, {math.sqrt(b) * 1e9:.1f} nV/$\\sqrt{{Hz}}$")
    ax.axvline(corner, color="C2", lw=1, label=f"1/f corner {corner:.0f} Hz")
    ax.axvline(488, color="C3", lw=1, ls=":", label="limit 488 Hz = 1/(2 x 1024 us)")
    ax.axvspan(noisefit.F_LO, noisefit.F_HI, color="0.92", zorder=0)
    ax.set_xlim(freqs[0], freqs[-1])
    ax.set_ylim(10, 2000)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise density (nV/$\\sqrt{Hz}$)")
    ax.set_title(f"invslope_ota input noise, tt: {vn * 1e6:.2f} uV rms over 1 Hz-10 kHz (shaded)",
                 fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(dst)
    print(f"wrote {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
