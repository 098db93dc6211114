#!/usr/bin/env python3
import argparse
import sys

VCM = 0.9
FULL_SCALE = 0.8


def main():
    parser = argparse.ArgumentParser(
        description="Writes a uniform input ramp for tb/invslope_model_run.sv (+inputs=FILE).")
    parser.add_argument("out", help="input list to write")
    parser.add_argument("--mode", type=int, choices=(0, 1), default=1, help="0: 8 bits, 1: 10 bits")
    parser.add_argument("--step-lsb", type=float, default=0.5, help="ramp step in LSB")
    parser.add_argument("--over-lsb", type=float, default=1.0,
                        help="overdrive past each end of the full scale, in LSB")
    args = parser.parse_args()
    if args.step_lsb <= 0 or args.over_lsb < 0:
        sys.exit("ramp_inputs: the step must be positive and the overdrive not negative")

    # The ramp runs past both ends so that the two end codes take the overdrive, as the histogram
    # method expects.
    lsb = FULL_SCALE / (1024 if args.mode else 256)
    step = args.step_lsb * lsb
    # A third of a step keeps the samples off the ideal transitions, (k + 1/2) LSB, where the
    # model's smallest offset would decide the code.
    start = VCM - args.over_lsb * lsb + step / 3.0
    count = int(round((FULL_SCALE + 2 * args.over_lsb * lsb) / step)) + 1

    with open(args.out, "w") as f:
        f.write(f"# ramp, mode {args.mode}, {count} inputs, step {args.step_lsb} LSB, "
                f"{args.over_lsb} LSB past each end\n")
        for k in range(count):
            f.write(f"{args.mode} {start + k * step:.9f}\n")


if __name__ == "__main__":
    main()
