# ==============================================================================
# test_wiring.py: path resistance estimate on known geometries
# ==============================================================================
import pytest

from layout.wiring import current_limit, cuts, lead_ph, path, strap


def test_topmetal1_strap():
    # 10 um wide, 100 um long: ten squares of 18 mohm
    assert strap("TopMetal1", 100, 10) == pytest.approx(0.18)
    assert strap("TopMetal1", 10, 100) == pytest.approx(0.0018)


def test_via2_array():
    assert cuts("Via2", 20) == pytest.approx(0.45)
    assert cuts("Via2", 20, "high") == pytest.approx(1.0)


def test_path_sums_in_series():
    segments = [("strap", "TopMetal1", 100, 10), ("cuts", "Via2", 20), ("cuts", "TopVia1", 11)]
    assert path(segments) == pytest.approx(0.18 + 0.45 + 0.2)
    assert path(segments, "high") == pytest.approx(0.21 + 1.0 + 4.0 / 11)


def test_high_figures_are_higher():
    segments = [("strap", "Metal5", 8, 4), ("cuts", "Via4", 100)]
    assert path(segments, "high") > path(segments)


def test_current_limit_picks_least():
    assert current_limit([("cuts", "Via1", 10), ("cuts", "TopVia1", 2)]) == pytest.approx(2.8)
    assert current_limit([("cuts", "TopVia1", 2), ("cuts", "Via1", 10)]) == pytest.approx(2.8)
    assert current_limit([("strap", "Metal5", 3, 1.5)]) == pytest.approx(3.0)


def test_lead_inductance():
    assert lead_ph(12) == pytest.approx(6.0)


@pytest.mark.parametrize("segments", [
    [],
    [("strap", "TopMetal1", 10)],
    [("strap", "TopMetal1", 10, 0)],
    [("strap", "TopMetal1", -1, 2)],
    [("cuts", "Via2", 0)],
    [("cuts", "Via2", 2.5)],
    [("cuts", "Via9", 4)],
    [("strap", "Poly", 10, 1)],
    [("wire", "Metal1", 1, 1)],
])
def test_garbled_geometry_fails(segments):
    with pytest.raises(ValueError):
        path(segments)


def test_negative_lead_fails():
    with pytest.raises(ValueError):
        lead_ph(-1)


# ------------------------------------------------------------------------------
# Wired LNA deck
# ------------------------------------------------------------------------------
def test_wired_lna_puts_every_pin_in_series():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
    import wiring as tool

    lna = (Path(__file__).resolve().parents[1] / "cells" / "lna.sp").read_text()
    figure = {"ohm": 0.25, "ohm_high": 0.5, "lead_um": 8.0, "lead_ph": 4.0}
    pins = ["in", "bx", "ba", "ea", "ca", "eb", "bi", "bb", "cb", "out", "vst", "vdd", "vss"]
    paths = {"lna1_core": {pin: dict(figure) for pin in pins},
             "lna2_core": {pin: dict(figure) for pin in pins if pin not in ("in", "bx")}}
    typical = tool.wired_lna(lna, paths, "typical")
    high = tool.wired_lna(lna, paths, "high")
    assert "rw_s1_ba s1_ba s1_ba_mid 0.2500" in typical
    assert "rw_s1_ba s1_ba s1_ba_mid 0.5000" in high
    assert "lw_s1_ba s1_ba_mid s1_ba_pin 4.00p" in typical
    assert "lw_s2_out s2_out_mid rf_out 4.00p" in typical
    assert "lw_s2_ba s2_ba_mid s1_out_pin 4.00p" in typical
    assert "xlead" not in typical.split("* Drawn wiring")[0].split(".subckt lna")[1]
    # the base coil loses the two leads it included
    coil = next(line for line in typical.splitlines() if line.startswith("xlb1 "))
    value = float(coil.split("l=")[1].split("p")[0])
    original = float(next(line for line in lna.splitlines() if line.startswith("xlb1")).split("l=")[1].split("p")[0])
    assert value == pytest.approx(original - 8.0)


def test_wired_lna_needs_both_cores():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
    import wiring as tool

    lna = (Path(__file__).resolve().parents[1] / "cells" / "lna.sp").read_text()
    with pytest.raises(SystemExit):
        tool.wired_lna(lna, {"lna1_core": {}}, "typical")
