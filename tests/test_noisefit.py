"""Tests of scripts/noisefit.py on synthetic spectra of known 1/f and white parts.

The spectra in tests/cases/noise_*.dat (but noise_empty.dat, an empty file, and
noise_garbled.dat, a spectrum cut off mid-line as by a failed run, both stored as written) are written by this module (write_cases, run as
`python3 tests/test_noisefit.py`) in the form ngspice's wrdata gives: frequency and density in
V/sqrt(Hz), 20 points per decade from 1 Hz to 1 MHz. test_cases_are_current checks that the stored
files still equal what write_cases makes. Known answers, for S(f) = A/f + B:
    integral from 1 Hz to 10 kHz = A * ln(1e4) + B * (1e4 - 1),   corner = A / B.
"""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "noisefit.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import noisefit  # noqa: E402

# base case near the OTA: 1/f part 2.5e-13 V^2 (500 nV/sqrt(Hz) at 1 Hz), white 50 nV/sqrt(Hz)
A0 = 2.5e-13
B0 = 2.5e-15

CASE_PARTS = {
    "noise_base.dat": (A0, B0, None),
    "noise_flicker2x.dat": (2 * A0, B0, None),
    "noise_white2x.dat": (A0, 2 * B0, None),
    # the base spectrum with a large bump above the band (as a follower's peaking): must not count
    "noise_hf_bump.dat": (A0, B0, "bump"),
    # the base spectrum swept to 1 kHz only
    "noise_short.dat": (A0, B0, "short"),
}


def spectrum(a, b, extra=None):
    """Points (f, vn) of S = a/f + b, 20 per decade, 1 Hz to 1 MHz."""
    pts = []
    for i in range(121):
        f = 10 ** (i / 20)
        s = a / f + b
        if extra == "bump" and f > 1.2e4:
            s += 50 * b * (f / 1e5) ** 2 / (1 + (f / 1e5) ** 4)
        if extra == "short" and f > 1.001e3:
            break
        pts.append((f, math.sqrt(s)))
    return pts


def render(pts):
    return "".join(f" {f:.10e}  {v:.10e} \n" for f, v in pts)


def write_cases():
    os.makedirs(CASES, exist_ok=True)
    for name, (a, b, extra) in CASE_PARTS.items():
        with open(os.path.join(CASES, name), "w") as fh:
            fh.write(render(spectrum(a, b, extra)))


def known_vn(a, b):
    return math.sqrt(a * math.log(1e4) + b * (1e4 - 1))


def run_script(*args, env_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = env_dir
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True,
                          env=env, cwd=ROOT)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name.strip()] = float(value)
    return out


def case(name):
    return os.path.join(CASES, name)


def test_cases_are_current():
    for name, (a, b, extra) in CASE_PARTS.items():
        with open(case(name)) as fh:
            assert fh.read() == render(spectrum(a, b, extra)), name


def test_base_known_answer():
    vn, corner = noisefit.analyse(case("noise_base.dat"))
    assert vn == pytest.approx(known_vn(A0, B0), rel=2e-3)
    assert corner == pytest.approx(A0 / B0, rel=1e-3)   # 100 Hz


def test_script_prints_both_figures_in_uv_and_hz():
    res = run_script(case("noise_base.dat"))
    assert res.returncode == 0, res.stderr
    fig = figures(res.stdout)
    assert set(fig) == {"vn_1_10k_uv", "corner_hz"}
    assert fig["vn_1_10k_uv"] == pytest.approx(known_vn(A0, B0) * 1e6, rel=2e-3)   # 5.22 uV
    assert fig["corner_hz"] == pytest.approx(100.0, rel=1e-3)


def test_reads_signoff_dir(tmp_path):
    with open(case("noise_base.dat")) as src:
        (tmp_path / noisefit.SPECTRUM_NAME).write_text(src.read())
    res = run_script(env_dir=str(tmp_path))
    assert res.returncode == 0, res.stderr
    assert figures(res.stdout)["corner_hz"] == pytest.approx(100.0, rel=1e-3)


def test_doubling_flicker_moves_answer_by_the_right_factor():
    vn0, c0 = noisefit.analyse(case("noise_base.dat"))
    vn1, c1 = noisefit.analyse(case("noise_flicker2x.dat"))
    assert vn1 / vn0 == pytest.approx(known_vn(2 * A0, B0) / known_vn(A0, B0), rel=1e-3)
    assert c1 / c0 == pytest.approx(2.0, rel=1e-3)     # corner up by 2


def test_doubling_white_moves_answer_by_the_right_factor():
    vn0, c0 = noisefit.analyse(case("noise_base.dat"))
    vn1, c1 = noisefit.analyse(case("noise_white2x.dat"))
    assert vn1 / vn0 == pytest.approx(known_vn(A0, 2 * B0) / known_vn(A0, B0), rel=1e-3)
    assert c1 / c0 == pytest.approx(0.5, rel=1e-3)     # corner down by 2


def test_pure_parts_integrate_exactly():
    # 1/f alone and white alone, each against its closed form
    f1 = noisefit.band(*zip(*spectrum(A0, 1e-40)))
    w1 = noisefit.band(*zip(*spectrum(1e-40, B0)))
    assert noisefit.integrate(*f1) == pytest.approx(A0 * math.log(1e4), rel=1e-6)
    assert noisefit.integrate(*w1) == pytest.approx(B0 * (1e4 - 1), rel=1e-6)


def test_noise_above_the_band_is_ignored():
    vn0, c0 = noisefit.analyse(case("noise_base.dat"))
    vn1, c1 = noisefit.analyse(case("noise_hf_bump.dat"))
    assert vn1 == pytest.approx(vn0, rel=1e-3)
    assert c1 == pytest.approx(c0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    res = run_script(str(tmp_path / "nothing.dat"))
    assert res.returncode != 0
    assert "=" not in res.stdout


def test_missing_file_in_signoff_dir_fails(tmp_path):
    res = run_script(env_dir=str(tmp_path))
    assert res.returncode != 0
    assert "=" not in res.stdout


def test_no_file_and_no_run_folder_fails():
    res = run_script()
    assert res.returncode != 0


def test_empty_file_fails():
    res = run_script(case("noise_empty.dat"))
    assert res.returncode != 0
    assert "=" not in res.stdout


def test_garbled_file_fails():
    res = run_script(case("noise_garbled.dat"))
    assert res.returncode != 0
    assert "=" not in res.stdout


def test_short_sweep_fails():
    # a sweep that stops at 1 kHz cannot give the 1 Hz-10 kHz noise
    res = run_script(case("noise_short.dat"))
    assert res.returncode != 0
    assert "=" not in res.stdout


if __name__ == "__main__":
    write_cases()
