#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VCM = 0.9

# adc8_five's and adc8_three's inputs; 10-bit inputs at 1/32, 1/2 and 31/32 of full scale
FIVE = [0.925, 1.1, 1.3, 1.5, 1.675]
THREE = [0.925, 1.3, 1.675]
TEN = [0.925, 1.3, 1.675]
VDDA_STEP = 0.05   # volts, between the halves of one AZ reading
AZTRACE = re.compile(r"(?m)^aztrace\s+(\d+)\s+zero\s+(\S+)\s+input\s+(\S+)\s+counts after S_ref\s*$")
SWING = re.compile(r"(?m)^swing\s+(\d+)\s+vout_min\s+(\S+)\s+V\s*$")
TRACE = re.compile(r"(?m)^trace\s+(\d+)\s+cross\s+(\S+)\s+trip\s+(\S+)\s+counts after S_ref, "
                   r"VOUT-SUM\s+(\S+)\s+(\S+)\s+V, VOUT\s+(\S+)\s+(\S+)\s+V\s*$")

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters|"
                   r"^\s*\.?meas\w*\s+\w+\s+\S+.*failed!")
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class Failed(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise Failed(f"{name} is not set: run this through the sign-off (signoff sim or run)")
    return value


def subckts(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def inline(path, given, seen=()):
    """The deck's text with the project's includes read in; files whose cells the sign-off supplies
    are left out, as the sign-off does for a deck."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"""(?i)^\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if not match:
            if line.strip().lower() != ".end":
                lines.append(line)
            continue
        other = Path(match[1]) if Path(match[1]).is_absolute() else path.parent / match[1]
        if not other.exists():
            raise Failed(f"{path}: included file {match[1]} is missing")
        cells = subckts(other.read_text())
        if cells and cells <= given or other in seen:
            continue
        lines += inline(other, given, (*seen, path))
    return lines


def run_deck(name, deck, folder, header, netlist):
    """One block run: header and the sign-off's cells, then the deck's body. Returns its figures."""
    given = subckts(Path(netlist).read_text())
    body = inline(ROOT / deck, given)[1:]
    text = "\n".join([f"invslope {name}: block run for the model", f'.include "{header}"',
                      f'.include "{netlist}"', *body, ".end", ""])
    cosim = re.search(r'sim_args=\["([^"]+)"\]', text)
    if cosim:
        # ngspice lowers the case of a path in sim_args, so the binary is linked into the folder
        link = folder / "cosim.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(cosim[1])
        text = text.replace(cosim[1], "./cosim.vvp")
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    if status:
        raise Failed(f"block run {name} failed (exit {status}); see {log}")
    return read_figures(output, name), output


def read_figures(output, name):
    """The 'name = number' lines of a block run's log; an error line or a name printed twice fails."""
    errors = [line for line in output.split("\n") if ERROR.search(line)]
    if errors:
        raise Failed(f"block run {name} failed: {errors[:2]}")
    values = {}
    for line in output.split("\n"):
        match = VALUE.match(line)
        if match:
            if match[1] in values:
                raise Failed(f"block run {name} printed {match[1]} twice")
            values[match[1]] = float(match[2])
    return values


def need(values, name, run):
    if name not in values or not math.isfinite(values[name]):
        raise Failed(f"block run {run} printed no {name}")
    return values[name]


def deck_param(deck, name):
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", (ROOT / deck).read_text())
    if not match:
        raise Failed(f"{deck} has no .param {name}")
    return float(match[1])


def block_parameters(folder, header, netlist):
    """The model's parameters from the block runs at this corner."""
    ota, _ = run_deck("model_ota", "benches/model_ota.sp", folder, header, netlist)
    rsw, _ = run_deck("model_rsw", "benches/model_rsw.sp", folder, header, netlist)
    off, _ = run_deck("offset", "benches/offset_mc.sp", folder, header, netlist)
    cmp, _ = run_deck("cmp_delay", "benches/cmp_delay.sp", folder, header, netlist)
    qsw, _ = run_deck("model_qsw", "benches/model_qsw.sp", folder, header, netlist)
    qsz, _ = run_deck("model_qsz", "benches/model_qsz.sp", folder, header, netlist)
    if set(qsw) & set(qsz):
        raise Failed(f"model_qsw and model_qsz both print {sorted(set(qsw) & set(qsz))}")
    qsw.update(qsz)
    slopes = (deck_param("benches/cmp_delay.sp", "s8"), deck_param("benches/cmp_delay.sp", "s10"))
    return parameters(float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP")), ota, rsw, off, cmp, slopes,
                      qsw)


def parameters(vdd, temp, ota, rsw, off, cmp, slopes, qsw):
    """The model's parameters from the five block runs' figures and cmp_delay's two slopes (V/s)."""
    p = {"VDD": vdd, "TEMP_C": temp}
    for level, key in (("1.3", "1V3"), ("0.9", "0V9"), ("0.5", "0V5"), ("0.3", "0V3"), ("0.2", "0V2"), ("0.1", "0V1")):
        p[f"A_DB_{key}"] = need(ota, f"gain_db_at_{level}", "model_ota")
    p["UGF_HZ"] = need(ota, "ugf_hz", "model_ota")
    # white-equivalent density of the .noise estimate over 1 Hz to 10 kHz
    p["EN_OTA"] = need(ota, "vn_1_10k_v", "model_ota") / math.sqrt(10e3 - 1)

    p["R8"] = need(rsw, "r8_ohm", "model_rsw")
    p["R10"] = need(rsw, "r10_ohm", "model_rsw")
    p["TLAG8"] = need(rsw, "tlag8_s", "model_rsw")
    p["TLAG10"] = need(rsw, "tlag10_s", "model_rsw")
    p["C_INT"] = need(rsw, "cint_f", "model_rsw")
    for mode in ("8", "10"):
        for level, key in (("0.925", "0V925"), ("1.1", "1V1"), ("1.3", "1V3"), ("1.5", "1V5"), ("1.7", "1V7")):
            p[f"RON_IN{mode}_{key}"] = need(rsw, f"ron_in{mode}_at_{level}", "model_rsw")
        p[f"RON_REF{mode}"] = need(rsw, f"ron_ref{mode}", "model_rsw")
    p["RON_RST"] = need(rsw, "ron_rst", "model_rsw")
    for mode in ("8", "10"):
        for edge in ("start", "end"):
            for level, key in (("0.925", "0V925"), ("1.3", "1V3"), ("1.675", "1V675")):
                p[f"Q_{edge.upper()}{mode}_{key}"] = need(qsw, f"q_{edge}{mode}_at_{level}", "model_qsw")
        for edge in ("start", "end"):
            p[f"Q_Z{edge.upper()}{mode}"] = need(qsw, f"q_z{edge}{mode}", "model_qsw")

    p["VOS_OTA"] = need(off, "vos_ota_mv", "offset") * 1e-3
    p["VOS_CMP"] = need(off, "vc_cmp_mv", "offset") * 1e-3

    # cmp_delay's delay runs from the ramp crossing VCM, so it holds the offset's share VOS/slope;
    # the model trips at the offset and adds the rest
    p["SLOPE8"], p["SLOPE10"] = slopes
    p["TD8"] = need(cmp, "delay8_us", "cmp_delay") * 1e-6 - p["VOS_CMP"] / p["SLOPE8"]
    p["TD10"] = need(cmp, "delay10_us", "cmp_delay") * 1e-6 - p["VOS_CMP"] / p["SLOPE10"]
    if p["TD8"] <= 0 or p["TD10"] <= 0:
        raise Failed(f"comparator delay less its offset's share is not positive: {p['TD8']}, {p['TD10']}")
    return p


def ideal_code(mode, vin):
    return min(round(exact_counts(mode, vin)), (1024 if mode else 256) - 1)


def exact_counts(mode, vin):
    return (1024 if mode else 256) * (vin - VCM) / 0.8


def traces(text, count, source):
    """The trip trace lines of a run, one a conversion: {k: (cross, trip, dv_int, dv_ref, vout_int,
    vout_ref)}. A missing, doubled or unparsed trace fails."""
    found = {}
    for line in text.split("\n"):
        if not line.startswith("trace"):
            continue
        match = TRACE.match(line)
        if not match:
            raise Failed(f"{source}: unparsed trace line: {line}")
        k = int(match[1])
        if k in found:
            raise Failed(f"{source}: conversion {k} traced twice")
        found[k] = tuple(float(x) for x in match.groups()[1:])
    if sorted(found) != list(range(1, count + 1)):
        raise Failed(f"{source}: traces for conversions {sorted(found)}, expected 1 to {count}")
    return found


def trip_differences(model, transistors):
    """The trip time of the model minus the transistors', in counts, for each conversion."""
    if sorted(model) != sorted(transistors) or not model:
        raise Failed(f"traces of conversions {sorted(model)} against {sorted(transistors)}")
    return {k: model[k][1] - transistors[k][1] for k in sorted(model)}


def worst_difference(codes, reference):
    if len(codes) != len(reference) or not codes:
        raise Failed(f"{len(codes)} codes against {len(reference)}")
    return max(abs(a - b) for a, b in zip(codes, reference))


def az_traces(text, numbers, source, others=()):
    """The zero and input halves' trip times after S_ref of the AZ conversions numbered: {k: (zero,
    input)}. A missing, doubled or unparsed line fails, and so does a line for a conversion in
    neither numbers nor others (AZ conversions that may time out in their input half)."""
    found = {}
    for line in text.split("\n"):
        if not line.startswith("aztrace"):
            continue
        match = AZTRACE.match(line)
        if not match:
            raise Failed(f"{source}: unparsed AZ trace line: {line}")
        k = int(match[1])
        if k in found:
            raise Failed(f"{source}: conversion {k} AZ-traced twice")
        found[k] = (float(match[2]), float(match[3]))
    if not set(numbers) <= set(found) or not set(found) <= set(numbers) | set(others):
        raise Failed(f"{source}: AZ traces for conversions {sorted(found)}, expected {sorted(numbers)}")
    return {k: found[k] for k in numbers}


def swings(text, count, source):
    """VOUT's lowest in each conversion: {k: volts}."""
    found = {int(m[1]): float(m[2]) for m in SWING.finditer(text)}
    if sorted(found) != list(range(1, count + 1)):
        raise Failed(f"{source}: swings for conversions {sorted(found)}, expected 1 to {count}")
    return found


def run_model(folder, params, inputs, name, trace=True):
    """Compile the control and the model with these parameters, convert the inputs (with the trip
    trace unless trace is false). An input is (mode, vin) or (mode, vin, az, dvdda)."""
    lines = [" ".join([str(i[0]), f"{i[1]:.9f}"] + ([str(i[2]), f"{i[3]:.6f}"] if len(i) > 2 else []))
             for i in inputs]
    (folder / f"{name}_inputs.txt").write_text("\n".join(lines) + "\n")
    binary = folder / f"{name}.vvp"
    # the block runs' figures reach the model as defparams of a second root module
    defparams = folder / f"{name}_params.sv"
    defparams.write_text("module invslope_model_params;\n" + "".join(
        f"  defparam invslope_model_run.analog.{key} = {value!r};\n" for key, value in params.items()) + "endmodule\n")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(binary),
               "-s", "invslope_model_run", "-s", "invslope_model_params"]
    command += [str(ROOT / f) for f in ("rtl/invslope_ctrl.sv", "model/invslope_model.sv", "tb/invslope_model_run.sv")]
    cells = Path(env("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    command += [str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")]
    command.append(str(defparams))
    done = subprocess.run(command, capture_output=True, text=True)
    compile_log = "\n".join(line for line in (done.stdout + done.stderr).split("\n") if "sorry: Case unique" not in line)
    (folder / f"{name}_iverilog.log").write_text(compile_log)
    if done.returncode:
        raise Failed(f"the model did not compile: see {folder}/{name}_iverilog.log")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        arguments = ["vvp", "-n", str(binary), f"+inputs={name}_inputs.txt"] + (["+trace"] if trace else [])
        status = subprocess.run(arguments, cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    codes = [int(m[1]) for m in re.finditer(r"(?m)^conv\s+\d+\s+\d+\s+\S+\s+(\d+)\s+\d\s+\d\s*$", text)]
    if status or "FAIL" in text or len(codes) != len(inputs):
        raise Failed(f"the model run {name} failed or gave {len(codes)} of {len(inputs)} codes: see {log}")
    return codes, log


def transistor_codes(folder, header, netlist):
    """adc8_three on transistors at this corner: its three codes and its log."""
    if not (ROOT / "build/cosim/invslope_cosim.vvp").exists():
        raise Failed("build/cosim/invslope_cosim.vvp is missing: run make cosim")
    values, output = run_deck("adc8_three", "benches/adc8_three.sp", folder, header, netlist)
    match = re.search(r"(?m)^codes\s+(\S+)\s+(\S+)\s+(\S+)", output)
    if not match:
        raise Failed("the transistor run printed no codes")
    return [round(float(x)) for x in match.groups()], output


def main(which):
    folder = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    params = block_parameters(folder, header, netlist)
    (folder / "model_params.txt").write_text("".join(f"{k} {v!r}\n" for k, v in params.items()))
    for key, value in params.items():
        print(f"param {key} {value:.6g}")

    if which == "five":
        plain = [(0, v) for v in FIVE] + [(1, v) for v in TEN]
        az = [(0, v, 1, 0.0) for v in THREE] + [(1, v, 1, 0.0) for v in TEN]
        # the VDDA step between the halves (10 bits, 1/2 FS), and the swing at 9/8 FS and at FS
        step = [(1, 1.3, 1, VDDA_STEP), (0, VCM + 0.9, 1, 0.0), (1, VCM + 0.9, 1, 0.0), (1, VCM + 0.9),
                (0, VCM + 0.8, 1, 0.0), (1, VCM + 0.8, 1, 0.0)]
        inputs = plain + az + step
        m_plain = len(plain)
        codes, log = run_model(folder, params, inputs, "five")
        text = log.read_text(errors="replace")
        # the readings above full scale are there for the swing; their input half may time out
        traced = list(range(m_plain + 1, m_plain + len(az) + 2))
        halves = az_traces(text, traced, "model",
                           [i + 1 for i, x in enumerate(inputs) if len(x) > 2 and i + 1 not in traced])
        low = swings(text, len(inputs), "model")
        ideal = [ideal_code(i[0], i[1]) for i in inputs]
        n, m = len(FIVE), len(plain)
        print("codes " + " ".join(map(str, codes[:n])) + " (ideal " + " ".join(map(str, ideal[:n])) + ")")
        print("codes10 " + " ".join(map(str, codes[n:m])) + " (ideal " + " ".join(map(str, ideal[n:m])) + ")")
        k = m + len(az)
        print("az codes " + " ".join(map(str, codes[m:k])) + " (ideal " + " ".join(map(str, ideal[m:k])) + ")")
        fractions = [halves[i + 1][1] - halves[i + 1][0] - exact_counts(inputs[i][0], inputs[i][1])
                     for i in range(m, k)]
        print("az frac_counts " + " ".join(f"{f:.4f}" for f in fractions))
        print(f"err_max_lsb = {worst_difference(codes[:n], ideal[:n])}")
        print(f"err10_max_lsb = {worst_difference(codes[n:m], ideal[n:m])}")
        print(f"az_err_max_lsb = {worst_difference(codes[m:k], ideal[m:k])}")
        print(f"az_frac_max_counts = {max(abs(f) for f in fractions):.4f}")
        half = m + len(THREE) + TEN.index(1.3)    # the 10-bit AZ conversion at 1/2 FS (index)
        zero_step, input_step = halves[k + 1]
        zero_flat, input_flat = halves[half + 1]
        moved = (input_step - zero_step) - (input_flat - zero_flat)
        print(f"vdda_counts_per_mv = {moved / (VDDA_STEP * 1e3):.5f}")
        print(f"az_vout_min8_v = {low[k + 2]:.4f}")
        print(f"az_vout_min10_v = {low[k + 3]:.4f}")
        print(f"vout_min10_v = {low[k + 4]:.4f}")
        print(f"az_vout_min8_fs_v = {low[k + 5]:.4f}")
        print(f"az_vout_min10_fs_v = {low[k + 6]:.4f}")
    elif which == "vs_tr":
        model, log = run_model(folder, params, [(0, v) for v in THREE], "three")
        transistors, output = transistor_codes(folder, header, netlist)
        print("model codes " + " ".join(map(str, model)))
        print("transistor codes " + " ".join(map(str, transistors)))
        print(f"code_diff_max_lsb = {worst_difference(model, transistors)}")
        model_trace = traces(log.read_text(errors="replace"), len(THREE), "model")
        transistor_trace = traces(output, len(THREE), "transistors")
        for k in sorted(model_trace):
            m, x = model_trace[k], transistor_trace[k]
            print(f"trace {k} model: cross {m[0]:.4f} trip {m[1]:.4f} counts, VOUT-SUM {m[2]*1e3:.4f} "
                  f"{m[3]*1e3:.4f} mV; transistors: cross {x[0]:.4f} trip {x[1]:.4f} counts, "
                  f"VOUT-SUM {x[2]*1e3:.4f} {x[3]*1e3:.4f} mV")
        for k, diff in trip_differences(model_trace, transistor_trace).items():
            print(f"trip_diff_{k}_counts = {diff:.4f}")
    elif which == "ramp":
        ramp = folder / "ramp_inputs.txt"
        subprocess.run([sys.executable, str(ROOT / "scripts/ramp_inputs.py"), str(ramp)], check=True)
        inputs = []
        for line in ramp.read_text().split("\n"):
            if line.strip() and not line.startswith("#"):
                mode, vin = line.split()
                inputs.append((int(mode), float(vin)))
        _, log = run_model(folder, params, inputs, "ramp", trace=False)
        done = subprocess.run([sys.executable, str(ROOT / "scripts/inl.py"), str(log)], capture_output=True, text=True)
        if done.returncode:
            raise Failed(f"scripts/inl.py failed: {done.stderr.strip()}")
        print(done.stdout.strip())
    else:
        raise Failed(f"unknown bench {which}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise Failed("usage: model_bench.py five|vs_tr|ramp")
        main(sys.argv[1])
    except (Failed, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
