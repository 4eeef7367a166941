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
