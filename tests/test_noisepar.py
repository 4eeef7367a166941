# ==============================================================================
# test_noisepar.py: noise-parameter fit
# ==============================================================================
import numpy as np
import pytest

from meas import MeasureError
from meas.noisepar import noise_parameters

SHAPES = (1, 2, 0.5, 1 + 1j, 1 - 1j, 1 + 2j, 0.5 + 1j, 2 - 1j)
FMIN = 1.4
RN   = 45.0
YOPT = 1 / complex(80, 120)


def factors_for(admittances):
    admittances = np.asarray(admittances)
    return FMIN + RN / admittances.real * np.abs(admittances - YOPT) ** 2


def test_noise_parameters_known_answer():
    admittances = [1 / (100 * shape) for shape in SHAPES]
    fmin, rn, yopt, residual = noise_parameters(admittances, factors_for(admittances))
    assert fmin == pytest.approx(FMIN, rel=1e-9)
    assert rn == pytest.approx(RN, rel=1e-9)
    assert 1 / yopt == pytest.approx(complex(80, 120), rel=1e-9)
    assert residual < 1e-9


def test_noise_parameters_keep_the_sign_of_bopt():
    admittances = [1 / (100 * shape.conjugate()) for shape in np.array(SHAPES, dtype=complex)]
    conjugate = FMIN + RN / np.real(admittances) * np.abs(np.array(admittances) - YOPT.conjugate()) ** 2
    _, _, yopt, _ = noise_parameters(admittances, conjugate)
    assert 1 / yopt == pytest.approx(complex(80, -120), rel=1e-9)


def test_noise_parameters_refuse_bad_input():
    admittances = [1 / (100 * shape) for shape in SHAPES]
    with pytest.raises(MeasureError):
        noise_parameters(admittances[:5], factors_for(admittances[:5]))
    with pytest.raises(MeasureError):
        noise_parameters(admittances, np.ones(len(admittances)))
    with pytest.raises(MeasureError):
        noise_parameters([-y for y in admittances], factors_for(admittances))
