#!/usr/bin/env python3
"""Generates doc/conversion.png from the waveform that 'make demo' leaves in its run folder.

Usage: python3 scripts/plot_conversion.py [build/signoff/invslope.sim.demo/spec/demo/tt/demo_wave.txt]
The PNG is generated: rerun this script after 'make demo' to renew it.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

path = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/invslope.sim.demo/spec/demo/tt/demo_wave.txt"
d = np.loadtxt(path)
t = d[:, 0] * 1e6
vout, vsum, cmp_out, done = d[:, 1], d[:, 3], d[:, 5], d[:, 7]
fig, ax = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
ax[0].plot(t, vout, label="VOUT")
ax[0].plot(t, vsum, label="SUM")
ax[0].set_ylabel("V")
ax[0].set_ylim(0.6, 1.0)
ax[0].legend(loc="lower left")
ax[0].set_title("8-bit conversion of VIN - VCM = 0.4 V, tt, every analog leaf extracted (make demo)", fontsize=9)
ax[1].plot(t, cmp_out, label="CMP_OUT")
ax[1].plot(t, done, label="DONE")
ax[1].set_xlabel("time (us)")
ax[1].legend(loc="upper left", fontsize=8)
ax[1].set_xlim(100, 700)
fig.tight_layout()
fig.savefig("doc/conversion.png", dpi=80)
print("wrote doc/conversion.png")
