"""Copies of the integrator's wiring in the benches against spice/integrator.spice.

A copy is a subcircuit in benches/*.sp that instantiates all four of the integrator's leaves. Its
device lines must equal invslope_integrator's: the same instances, models, sizes and connections,
with the copy's ports mapped in order onto the integrator's and inner nets matched one to one.
A probe's split is the one exception: SPLITS names the copy's extra port and the integrator's net
it is part of. Both files are read as they stand, so a change to either is checked.
"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
INTEGRATOR = ROOT / "spice" / "integrator.spice"
LEAVES = {"invslope_sw", "invslope_rint", "invslope_cint", "invslope_ota"}

# loop_gain's probe sits between the OTA output (OA) and the rest of the VOUT net
SPLITS = {("loop_gain.sp", "loop_integrator"): {"OA": "VOUT"}}

# benches that drive the integrator itself, with no copy
USERS = ["model_qsw.sp", "model_rsw.sp"]

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18, "": 1.0}


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, [element lines])} and the top level's element lines."""
    found, top, inside = {}, [], None
    control = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".subckt":
            words = line.split()
            inside = words[1].lower()
            found[inside] = ([w for w in words[2:] if "=" not in w], [])
        elif word == ".ends":
            inside = None
        elif not word.startswith("."):
            (found[inside][1] if inside else top).append(line)
    return found, top


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", word.lower())
    return float(match[1]) * SCALES[match[2]] if match else None


def value(word):
    known = number(word)
    return round(known, 18) if known is not None else word.lower().replace(" ", "")


def element(line):
    """(name, nodes, model, {parameter: value}) of an instance or a two-terminal element."""
    words = re.findall(r"\{[^}]*\}|\S+", re.sub(r"\s*=\s*", "=", line))
    name = words[0].upper()
    params = {w.split("=", 1)[0].lower(): value(w.split("=", 1)[1]) for w in words[1:] if "=" in w}
    plain = [w for w in words[1:] if "=" not in w]
    if name[0] == "X":
        return name, plain[:-1], plain[-1].lower(), params
    return name, plain[:2], name[0], {**params, "value": value(plain[2]) if len(plain) > 2 else None}


def instantiated(lines):
    return {element(line)[2] for line in lines if line[0].upper() == "X"}


def differences(copy, reference, split):
    """What differs between a copy (ports, lines) and the integrator (ports, lines)."""
    (copy_ports, copy_lines), (ports, lines) = copy, reference
    kept = [port for port in copy_ports if port.upper() not in {key.upper() for key in split}]
    if len(kept) != len(ports):
        return [f"{len(kept)} ports besides the probe's split, the integrator has {len(ports)}"]
    outer = {a.upper(): b.upper() for a, b in zip(kept, ports)}
    outer |= {a.upper(): b.upper() for a, b in split.items()}
    port_set = {port.upper() for port in ports}
    inner, taken = {}, {}
    found = []

    mine = {name: rest for name, *rest in map(element, copy_lines)}
    theirs = {name: rest for name, *rest in map(element, lines)}
    used = {node.upper() for nodes, _, _ in mine.values() for node in nodes}
    found += [f"the split {port} connects nothing in the copy" for port in split if port.upper() not in used]
    for name in sorted(set(mine) ^ set(theirs)):
        found.append(f"{name} is only in the {'copy' if name in mine else 'integrator'}")
    for name in sorted(set(mine) & set(theirs)):
        (nodes, model, params), (want_nodes, want_model, want_params) = mine[name], theirs[name]
        if model != want_model:
            found.append(f"{name} is {model}, the integrator's is {want_model}")
        if params != want_params:
            found.append(f"{name} has {params}, the integrator's has {want_params}")
        if len(nodes) != len(want_nodes):
            found.append(f"{name} has {len(nodes)} nodes, the integrator's has {len(want_nodes)}")
            continue
        for position, (node, want) in enumerate(zip(map(str.upper, nodes), map(str.upper, want_nodes))):
            if node in outer or want in port_set or node == "0" or want == "0":
                seen = outer.get(node, node)
            else:
                seen = inner.setdefault(node, want)
                if taken.setdefault(want, node) != node:
                    seen = f"{node} (also {taken[want]})"
            if seen != want:
                found.append(f"{name} node {position + 1} is {node}, the integrator's is {want}")
    return found


def copies():
    """(bench, subcircuit, (ports, lines)) for every copy of the wiring in benches/*.sp."""
    found = []
    for path in sorted((ROOT / "benches").glob("*.sp")):
        parts, _ = subcircuits(path.read_text())
        for name, part in parts.items():
            if LEAVES <= instantiated(part[1]):
                found.append((path.name, name, part))
    return found


def reference():
    parts, _ = subcircuits(INTEGRATOR.read_text())
    assert "invslope_integrator" in parts, f"{INTEGRATOR} has no .subckt invslope_integrator"
    return parts["invslope_integrator"]


def test_the_copies_are_found():
    found = {(bench, name) for bench, name, _ in copies()}
    assert ("loop_gain.sp", "loop_integrator") in found
    assert set(SPLITS) <= found


@pytest.mark.parametrize("bench, name, part", copies(), ids=lambda x: x if isinstance(x, str) else "")
def test_copy_equals_the_integrator(bench, name, part):
    assert differences(part, reference(), SPLITS.get((bench, name), {})) == []


def test_no_copy_at_a_top_level():
    for path in sorted((ROOT / "benches").glob("*.sp")):
        _, top = subcircuits(path.read_text())
        assert not LEAVES <= instantiated(top), f"{path.name} wires the integrator's leaves at its top level"


@pytest.mark.parametrize("bench", USERS)
def test_benches_use_the_integrator_itself(bench):
    text = (ROOT / "benches" / bench).read_text()
    parts, top = subcircuits(text)
    assert re.search(r"(?im)^\.include\s+\$ROOT/spice/integrator\.spice\s*$", text)
    assert "invslope_integrator" in instantiated(top)
    assert not any(LEAVES <= instantiated(lines) for _, lines in parts.values())


# ONE-LINE CHANGES
# Each edits one line of loop_gain's copy as read from the file; the comparison must catch it.
MUTATIONS = {
    "size": (r"(?m)^(Cw_sum\s+SUM\s+VSSA\s+)20f", r"\g<1>30f"),
    "connection": (r"(?m)^(XR\s+SUM\s+)N8(\s+)N10", r"\1N10\2N8"),
    "device": (r"(?m)^(XC\s+VOUT\s+SUM\s+)invslope_cint", r"\1invslope_cint_half"),
    "parameter": (r"(?m)^(XR\s+.*invslope_rint)\s+tc=\{xhigh_tc\}", r"\1"),
    "missing": (r"(?m)^Cw_vout\s+VOUT\s+VSSA\s+20f\n", ""),
    "probe": (r"(?m)^(XA\s+VDDA\s+VSSA\s+VCM\s+SUM\s+)OA", r"\1VOUT"),
}


@pytest.mark.parametrize("kind", sorted(MUTATIONS))
def test_one_line_change_is_caught(kind):
    pattern, replacement = MUTATIONS[kind]
    text = (ROOT / "benches" / "loop_gain.sp").read_text()
    block = re.search(r"(?ims)^\.subckt\s+loop_integrator\b.*?^\.ends\b[^\n]*", text)[0]
    changed, count = re.subn(pattern, replacement, block)
    assert count == 1, f"the {kind} change did not apply to loop_gain's copy"
    parts, _ = subcircuits(changed)
    assert differences(parts["loop_integrator"], reference(), SPLITS[("loop_gain.sp", "loop_integrator")])


def test_inner_nets_may_be_renamed():
    text = (ROOT / "benches" / "loop_gain.sp").read_text()
    block = re.search(r"(?ims)^\.subckt\s+loop_integrator\b.*?^\.ends\b[^\n]*", text)[0]
    parts, _ = subcircuits(re.sub(r"\bN8\b", "NODE8", block))
    assert differences(parts["loop_integrator"], reference(), SPLITS[("loop_gain.sp", "loop_integrator")]) == []
