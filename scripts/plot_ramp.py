#!/usr/bin/env python3
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import inl  # noqa: E402

# the model's ramp from 'make ramp' (model_ramp at tt, block runs on the extracted leaves)
DEFAULT_LOG = "build/ramp/spec/model_ramp/tt/ramp.log"
DEFAULT_PNG = "doc/model_ramp.png"


def main(argv):
    src = argv[1] if len(argv) > 1 else DEFAULT_LOG
    dst = argv[2] if len(argv) > 2 else DEFAULT_PNG
    mode, vin, code = inl.read_conversions(src)
    dnl, integral = inl.histogram(vin, code)
    n = 1024 if mode else 256
    first = code.min() + 1
    step_lsb = (vin[1] - vin[0]) / (0.8 / n)

    fig, ax = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100)
    ax[0].plot((vin - 0.9) * 1e3, code, "k", lw=0.8, drawstyle="steps-post", label="model")
    ax[0].plot([0, 800], [0, n], "C1--", lw=0.8, label="ideal")
    ax[0].set_xlabel("VIN - VCM (mV)")
    ax[0].set_ylabel("code")
    ax[0].legend(fontsize=8, loc="upper left")
    ax[0].set_title(f"{'10' if mode else '8'}-bit transfer and INL, real-number model, tt "
                    f"(make ramp)", fontsize=9)
    ax[1].plot(np.arange(first - 1, first + len(integral) - 1) + 0.5, integral, "k", lw=0.8,
               label=f"INL, max |INL| {np.max(np.abs(integral)):.2f} LSB (ramp step {step_lsb:.2g} LSB)")
    ax[1].plot(np.arange(first, first + len(dnl)), dnl, "C0", lw=0.5, alpha=0.6,
               label=f"DNL, max |DNL| {np.max(np.abs(dnl)):.2f} LSB")
    ax[1].axhline(1, color="C3", lw=0.8, ls=":")
    ax[1].axhline(-1, color="C3", lw=0.8, ls=":")
    ax[1].set_xlabel("code")
    ax[1].set_ylabel("LSB")
    ax[1].set_xlim(0, n)
    ax[1].legend(fontsize=8, loc="lower right")
    ax[1].grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(dst)
    print(f"wrote {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
