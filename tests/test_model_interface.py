# ==============================================================================
# test_model_interface.py: interface record's probe and arithmetic
# ==============================================================================
import importlib.util
import math
from pathlib import Path

import pytest

from meas import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_interface", ROOT / "tools" / "model_interface.py")
interface = importlib.util.module_from_spec(spec)
spec.loader.exec_module(interface)


def test_probe_keeps_the_receiver_deck():
    text = (ROOT / "benches" / "rx_cg.sp").read_text()
    changed = interface.probed(text)
    assert "xrx" not in changed and "vport lna_out mix_in dc 0" in changed
    assert f"save {interface.NODES}" in changed
    receiver = (ROOT / "cells" / "rx.sp").read_text()
    for line in ("xlna  vdd vss rf_in lna_out vbl1 vbl2 vbu lna", "xdown vdd vss lna_out lo_in if_out iref_mix vbuf downconv"):
        assert line in receiver


def test_probe_refuses_a_changed_deck():
    with pytest.raises(MeasureError):
        interface.probed("xrx vdd 0 rf_in lo_in if_out rx\nsave v(if_out)\n")


def test_thevenin_of_a_known_divider():
    # 1 V behind 40 + 10j ohm into 45 - 10j ohm
    zout, zin = 40 + 10j, 45 - 10j
    current = 1 / (zout + zin)
    assert interface.thevenin_db(current * zin, current, zout, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert interface.thevenin_db(current * zin, current, zout, 0.5) == pytest.approx(20 * math.log10(2))


def test_per_volt_against_interpolated_levels():
    rf, base = [0.03, 0.09, 0.18], [0.066, 0.18, 0.3]
    # halfway between 2.2 and 2.0 per volt
    assert interface.per_volt_db(0.06 * 2.1, 0.06, rf, base) == pytest.approx(0.0, abs=1e-9)
    assert interface.per_volt_db(0.06 * 1.05, 0.06, rf, base) == pytest.approx(-20 * math.log10(2))
    assert interface.per_volt_db(0.02 * 2.2, 0.02, rf, base) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        interface.per_volt_db(0.5, 0.2, rf, base)


def test_injection_keeps_the_lna_deck():
    text = (ROOT / "benches" / "lna_tone.sp").read_text()
    changed = interface.injected(0.2)(text)
    assert "rload rf_out lo_src 50" in changed and "foreach lo 0 0.2" in changed
    assert "alter @vlo[sin] = [ 0 $lo 5.42e+10 ]" in changed
    with pytest.raises(MeasureError):
        interface.injected(0.2)(text.replace("rload rf_out 0 50", "rload rf_out 0 60"))


def test_output_impedance_between_sweep_points(tmp_path):
    import numpy as np
    from meas import wrdata
    freq = np.array([54e9, 55e9])
    wrdata.write(tmp_path / "lna_sp.txt", "frequency", freq, {"S_2_2": np.array([0.0, 1 / 3]) + 0j})
    assert interface.output_impedance(tmp_path, 54.5e9).real == pytest.approx(50 * (1 + 1 / 6) / (1 - 1 / 6))
    with pytest.raises(MeasureError):
        interface.output_impedance(tmp_path, 60e9)
