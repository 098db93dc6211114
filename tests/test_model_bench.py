"""Tests of the figures and parameters that scripts/model_bench.py takes from block runs.

tests/cases/model_ota_tt.log, model_rsw_tt.log, model_qsw_tt.log and model_qsz_tt.log are the logs
of model_ota, model_rsw, model_qsw and model_qsz from `signoff sim signoff/invslope.toml model_five --corner tt`;
model_ota_failed.log is the first with its ugf_hz line replaced by a failed measure, and
model_ota_twice.log with one figure printed twice.
"""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def blocks():
    ota = model_bench.read_figures(case("model_ota_tt.log"), "model_ota")
    rsw = model_bench.read_figures(case("model_rsw_tt.log"), "model_rsw")
    off = {"vos_ota_mv": 2.0, "vc_cmp_mv": 0.11}
    cmp = {"delay8_us": 0.55, "delay10_us": 0.60}
    qsw = model_bench.read_figures(case("model_qsw_tt.log"), "model_qsw")
    qsw.update(model_bench.read_figures(case("model_qsz_tt.log"), "model_qsz"))
    return ota, rsw, off, cmp, qsw


def test_log_figures():
    ota = model_bench.read_figures(case("model_ota_tt.log"), "model_ota")
    assert ota["gain_db_at_0.9"] == 87.3
    assert ota["ugf_hz"] == 69917.6
    assert ota["vn_1_10k_v"] == pytest.approx(5.39422e-6)
    rsw = model_bench.read_figures(case("model_rsw_tt.log"), "model_rsw")
    assert rsw["r8_ohm"] == pytest.approx(10.1045e6, rel=1e-4)
    assert rsw["ron_in8_at_0.925"] > rsw["ron_in8_at_1.7"] > 0


@pytest.mark.parametrize("name", ["model_ota_failed.log", "model_ota_twice.log"])
def test_bad_log_fails(name):
    with pytest.raises(model_bench.Failed):
        model_bench.read_figures(case(name), "model_ota")


def test_parameters_known_answers():
    ota, rsw, off, cmp, qsw = blocks()
    p = model_bench.parameters(1.8, 27.0, ota, rsw, off, cmp, (1.1e3, 0.41e3), qsw)
    # 5.39 uV over 1 Hz-10 kHz is 53.9 nV/sqrt(Hz) as a white density
    assert p["EN_OTA"] == pytest.approx(5.39422e-6 / math.sqrt(9999))
    assert p["VOS_OTA"] == pytest.approx(2.0e-3)
    assert p["VOS_CMP"] == pytest.approx(0.11e-3)
    # the offset's share VOS/slope comes off the delay: 0.11 mV at 1.1 mV/us is 0.1 us
    assert p["TD8"] == pytest.approx(0.45e-6)
    assert p["TD10"] == pytest.approx(0.60e-6 - 0.11e-3 / 0.41e3)
    assert p["A_DB_0V1"] == ota["gain_db_at_0.1"]
    assert p["RON_IN10_1V5"] == rsw["ron_in10_at_1.5"]
    assert p["Q_END8_1V3"] == qsw["q_end8_at_1.3"]
    assert p["Q_START10_0V925"] == qsw["q_start10_at_0.925"]
    assert p["Q_ZEND8"] == qsw["q_zend8"] and p["Q_ZSTART10"] == qsw["q_zstart10"]


def test_offset_sign_moves_the_delay_the_other_way():
    ota, rsw, off, cmp, qsw = blocks()
    off["vc_cmp_mv"] = -0.11
    p = model_bench.parameters(1.8, 27.0, ota, rsw, off, cmp, (1.1e3, 0.41e3), qsw)
    assert p["TD8"] == pytest.approx(0.65e-6)


def test_missing_or_nonfinite_figure_fails():
    ota, rsw, off, cmp, qsw = blocks()
    del rsw["ron_rst"]
    with pytest.raises(model_bench.Failed):
        model_bench.parameters(1.8, 27.0, ota, rsw, off, cmp, (1.1e3, 0.41e3), qsw)
    ota, rsw, off, cmp, qsw = blocks()
    ota["ugf_hz"] = float("nan")
    with pytest.raises(model_bench.Failed):
        model_bench.parameters(1.8, 27.0, ota, rsw, off, cmp, (1.1e3, 0.41e3), qsw)
    ota, rsw, off, cmp, qsw = blocks()
    del qsw["q_end10_at_1.675"]
    with pytest.raises(model_bench.Failed):
        model_bench.parameters(1.8, 27.0, ota, rsw, off, cmp, (1.1e3, 0.41e3), qsw)


def test_delay_under_the_offset_share_fails():
    ota, rsw, off, cmp, qsw = blocks()
    off["vc_cmp_mv"] = 1.0   # 1 mV at 1.1 mV/us is 0.9 us, more than the 0.55 us delay
    with pytest.raises(model_bench.Failed):
        model_bench.parameters(1.8, 27.0, ota, rsw, off, cmp, (1.1e3, 0.41e3), qsw)


def test_worst_difference_both_orders():
    assert model_bench.worst_difference([8, 127, 250], [8, 128, 248]) == 2
    assert model_bench.worst_difference([8, 128, 248], [8, 127, 250]) == 2
    assert model_bench.worst_difference([8, 128, 248], [8, 128, 248]) == 0
    with pytest.raises(model_bench.Failed):
        model_bench.worst_difference([8, 128], [8, 128, 248])
    with pytest.raises(model_bench.Failed):
        model_bench.worst_difference([], [])


# TRIP TRACE
# trace_model.log and trace_transistors.log are written for these tests in the harness's and the
# transistor deck's formats; trace_garbled.log has a colon in one line, trace_missing.log lacks the
# third conversion.

def test_traces_known_answer():
    model = model_bench.traces(case("trace_model.log"), 3, "model")
    assert model[2] == pytest.approx((128.24, 128.78, -0.2096, -0.20955, 0.6905, 0.69055))
    assert sorted(model) == [1, 2, 3]


def test_trip_difference_is_model_minus_transistors():
    model = model_bench.traces(case("trace_model.log"), 3, "model")
    transistors = model_bench.traces(case("trace_transistors.log"), 3, "transistors")
    diff = model_bench.trip_differences(model, transistors)
    assert diff[1] == pytest.approx(-0.10)
    assert diff[2] == pytest.approx(-0.32)
    assert diff[3] == pytest.approx(-0.65)
    back = model_bench.trip_differences(transistors, model)
    assert back[3] == pytest.approx(0.65)


@pytest.mark.parametrize("name", ["trace_garbled.log", "trace_missing.log"])
def test_bad_trace_fails(name):
    with pytest.raises(model_bench.Failed):
        model_bench.traces(case(name), 3, "transistors")


def test_doubled_trace_fails():
    text = case("trace_model.log")
    with pytest.raises(model_bench.Failed):
        model_bench.traces(text + text.split("\n")[1] + "\n", 3, "model")


def test_ideal_codes_both_modes():
    assert model_bench.ideal_code(0, 0.925) == 8
    assert model_bench.ideal_code(1, 0.925) == 32
    assert model_bench.ideal_code(1, 1.675) == 992
    assert model_bench.ideal_code(0, 1.3) == 128


def test_az_traces_known_answer_and_bad_lines():
    text = ("conv 1 1 1.300000000 512 0 0\n"
            "aztrace 1 zero 86.7074 input 598.7880 counts after S_ref\n"
            "conv 2 0 0.925000000 8 0 0\n")
    halves = model_bench.az_traces(text, [1], "case")
    assert halves == {1: (86.7074, 598.788)}
    # the AZ fraction: input half less zero half less the exact count
    assert halves[1][1] - halves[1][0] - model_bench.exact_counts(1, 1.3) == pytest.approx(0.0806)
    with pytest.raises(model_bench.Failed):
        model_bench.az_traces(text, [1, 2], "case")
    with pytest.raises(model_bench.Failed):
        model_bench.az_traces(text + "aztrace 1 zero 86.7 input 598.8 counts after S_ref\n", [1], "case")
    with pytest.raises(model_bench.Failed):
        model_bench.az_traces("aztrace 1 zero 86.7 input\n", [1], "case")
    # a reading that may time out may go without its line, and no other may add one
    assert model_bench.az_traces(text, [1], "case", [2]) == {1: (86.7074, 598.788)}
    with pytest.raises(model_bench.Failed):
        model_bench.az_traces(text + "aztrace 3 zero 1 input 2 counts after S_ref\n", [1], "case", [2])


def test_swings_need_every_conversion():
    text = "swing 1 vout_min 0.397464 V\nswing 2 vout_min 0.416072 V\n"
    assert model_bench.swings(text, 2, "case") == {1: 0.397464, 2: 0.416072}
    with pytest.raises(model_bench.Failed):
        model_bench.swings(text, 3, "case")


def test_exact_counts_both_modes():
    assert model_bench.exact_counts(0, 0.9 + 0.8 * 10.25 / 256) == pytest.approx(10.25)
    assert model_bench.exact_counts(1, 0.9 + 0.8 * 20.25 / 1024) == pytest.approx(20.25)
    assert model_bench.ideal_code(1, 1.8) == 1023

