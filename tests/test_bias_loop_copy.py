# ==============================================================================
# test_bias_loop_copy.py: bias copies in benches follow the cell
# ==============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Nodes that bias_loopcut splits, device by device, and the node each rejoins.
CUTS = {
    "xm1":  ("core_x", "base"),
    "xqh1": ("help1", "vbl1"),
    "xqh2": ("help2", "vbl2"),
    "xqhf": ("helpf", "vbuf"),
    "xrby": ("rep_x", "rep_b"),
    "xcby": ("rep_x", "rep_b"),
}


def devices(text, name):
    match = re.search(rf"(?ms)^\.subckt {name}\b[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    lines = []
    for line in match.group(1).split("\n"):
        line = re.sub(r"\s+\$.*", "", line).strip()
        if line and line[0] in "xXcC":
            lines.append(line.split())
    if not lines:
        raise ValueError(f"subcircuit {name} holds no devices")
    return lines


def kit_devices(lines):
    """Kit devices of a copy, less the estimated wire loads (cw...) it keeps."""
    ideal = [words for words in lines if words[0][0] in "cC" and not words[0].lower().startswith("cw")]
    if ideal:
        raise ValueError(f"ideal elements other than wire loads: {ideal}")
    return [words for words in lines if words[0][0] in "xX"]


def rejoined(cut_lines):
    out = []
    for words in cut_lines:
        if words[0] in CUTS:
            old, new = CUTS[words[0]]
            words = [new if word == old else word for word in words]
        out.append(" ".join(words))
    return sorted(out)


def differences(bias_text, bench_text):
    cell = sorted(" ".join(words) for words in devices(bias_text, "bias"))
    copy = rejoined(kit_devices(devices(bench_text, "bias_loopcut")))
    return sorted(set(cell) ^ set(copy)) + ([] if len(cell) == len(copy) else ["device count differs"])


def test_copy_matches_cell():
    bias = (ROOT / "cells/bias.sp").read_text()
    bench = (ROOT / "benches/bias_loop.sp").read_text()
    assert differences(bias, bench) == []


def test_changed_size_is_caught():
    bias = (ROOT / "cells/bias.sp").read_text()
    bench = (ROOT / "benches/bias_loop.sp").read_text()
    changed = re.sub(r"(?m)^(xcr1\s.*?)w=[0-9.]+u", r"\g<1>w=99u", bias)
    assert changed != bias
    assert differences(changed, bench) != []


def test_drawn_cell_has_no_ideal_element():
    bias = (ROOT / "cells/bias.sp").read_text()
    assert all(words[0][0] in "xX" for words in devices(bias, "bias"))


def test_stray_capacitor_in_copy_is_caught():
    bench = (ROOT / "benches/bias_loop.sp").read_text()
    stray = bench.replace("xcr1   ref1_c", "cstray ref1_c vss 1p\nxcr1   ref1_c", 1)
    assert stray != bench
    with pytest.raises(ValueError):
        kit_devices(devices(stray, "bias_loopcut"))


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        devices("* empty\n", "bias")


def test_vce_deck_is_current():
    import importlib.util
    spec = importlib.util.spec_from_file_location("bias_vce", ROOT / "tools/bias_vce.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    made = module.deck((ROOT / "cells/bias.sp").read_text())
    assert made == (ROOT / "benches/bias_vce.sp").read_text()
