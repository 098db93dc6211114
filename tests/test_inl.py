"""Tests of scripts/inl.py. The ramps in tests/cases/inl_*.txt are written by this module
(write_cases, run as `python3 tests/test_inl.py`); test_cases_are_current checks that the stored
files still equal what write_cases makes."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "inl.py")

# 10-bit ramps of 16 samples a code over 66 codes. Codes 0 and 65 are the end codes, which take
# the overdrive. A transfer is given by its transition levels T(k), the input in LSB at which code
# k begins.
VCM = 0.9
LSB = 0.8 / 1024
CODES = 66
SAMPLES_PER_CODE = 16


def ideal():
    return np.arange(1, CODES, dtype=float)


def bowed(amplitude):
    # Quadratic bow, zero at the first and last inner transitions and `amplitude` LSB midway.
    t = ideal()
    x = (t - t[0]) / (t[-1] - t[0])
    return t + 4.0 * amplitude * x * (1.0 - x)


def dnl_step(first_wide):
    # Code 20 half an LSB wider and code 21 half an LSB narrower, or the other way round.
    t = ideal()
    t[20] += 0.5 if first_wide else -0.5
    return t


def ramp(transitions):
    """Inputs from 2 LSB below the first transition to 2 LSB above the last, and their codes."""
    step = 1.0 / SAMPLES_PER_CODE
    # The third of a step keeps samples off the transitions.
    u = np.arange(transitions[0] - 2.0, transitions[-1] + 2.0, step) + step / 3.0
    codes = np.searchsorted(transitions, u, side="right")
    return VCM + u * LSB, codes


def render(vin, codes):
    lines = [f"conv {k} 1 {v:.9f} {c} {int(c == CODES - 1)} 0\n"
             for k, (v, c) in enumerate(zip(vin, codes), 1)]
    return "".join(lines) + f"conversions = {len(lines)}\n"


def case_texts():
    texts = {
        "inl_ideal.txt": render(*ramp(ideal())),
        "inl_bow2.txt": render(*ramp(bowed(2.0))),
        "inl_bow4.txt": render(*ramp(bowed(4.0))),
        "inl_step_wide_first.txt": render(*ramp(dnl_step(True))),
        "inl_step_narrow_first.txt": render(*ramp(dnl_step(False))),
        "inl_empty.txt": "",
    }
    lines = texts["inl_ideal.txt"].splitlines(keepends=True)
    # a value cut by a failed write
    texts["inl_garbled.txt"] = "".join(lines[:100] + ["conv 101 1 0.93x\n"] + lines[101:])
    # one step half as long again as the others
    vin, codes = ramp(ideal())
    vin[500:] += 0.5 * (vin[1] - vin[0])
    texts["inl_nonuniform.txt"] = render(vin, codes)
    # a harness log that ends in a failed conversion
    texts["inl_failed.txt"] = "".join(lines[:100]) + "FAIL no DONE within 2312 cycles\n"
    return texts


def write_cases():
    os.makedirs(CASES, exist_ok=True)
    for name, text in case_texts().items():
        with open(os.path.join(CASES, name), "w") as f:
            f.write(text)


def test_cases_are_current():
    for name, text in case_texts().items():
        with open(os.path.join(CASES, name)) as f:
            assert f.read() == text, name


def run(name):
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name)],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def figures(name):
    res = run(name)
    assert res.returncode == 0, res.stderr
    out = {}
    for line in res.stdout.splitlines():
        key, _, value = line.partition(" = ")
        out[key] = float(value)
    assert set(out) == {"inl10_lsb", "dnl10_lsb"}
    return out


def test_ideal_quantizer():
    fig = figures("inl_ideal.txt")
    assert fig["inl10_lsb"] < 0.05
    assert fig["dnl10_lsb"] < 0.05


def test_bow_gives_its_amplitude():
    assert figures("inl_bow2.txt")["inl10_lsb"] == pytest.approx(2.0, abs=0.1)


def test_twice_the_bow_gives_twice_the_inl():
    inl2 = figures("inl_bow2.txt")["inl10_lsb"]
    inl4 = figures("inl_bow4.txt")["inl10_lsb"]
    assert inl4 == pytest.approx(4.0, abs=0.1)
    assert inl4 / inl2 == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("name", ["inl_step_wide_first.txt", "inl_step_narrow_first.txt"])
def test_dnl_step(name):
    fig = figures(name)
    assert fig["dnl10_lsb"] == pytest.approx(0.5, abs=0.05)
    assert fig["inl10_lsb"] == pytest.approx(0.5, abs=0.05)


def test_dnl_step_sign_follows_the_order():
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import inl
    for name, sign in (("inl_step_wide_first.txt", 1.0), ("inl_step_narrow_first.txt", -1.0)):
        _, vin, code = inl.read_conversions(os.path.join(CASES, name))
        dnl, curve = inl.histogram(vin, code)
        peak = curve[np.argmax(np.abs(curve))]
        assert peak == pytest.approx(0.5 * sign, abs=0.05)
        # the codes' own order: code 20 is the 20th inner code (index 19)
        assert dnl[19] == pytest.approx(0.5 * sign, abs=0.05)
        assert dnl[20] == pytest.approx(-0.5 * sign, abs=0.05)


@pytest.mark.parametrize("name", ["inl_missing.txt", "inl_empty.txt", "inl_garbled.txt",
                                  "inl_nonuniform.txt", "inl_failed.txt"])
def test_bad_input_fails(name):
    res = run(name)
    assert res.returncode != 0
    assert "=" not in res.stdout


if __name__ == "__main__":
    write_cases()
