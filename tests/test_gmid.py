import math

import numpy as np
import pytest

import gmid

PHI_T = gmid.BOLTZMANN_EV * (273.15 + 27.0)


def acm_drain(vgs, specific, slope=1.3, threshold=0.9):
    """Saturated drain current of the ACM model: (V_P - V_S) / phi_t = F(i_f), V_P = (V_G - V_T) / n."""
    pinch = (vgs - threshold) / slope / PHI_T
    # F(i_f) = q - 2 + ln(q - 1) with q = sqrt(1 + i_f), solved for q by bisection
    low, high = np.full_like(pinch, 1 + 1e-15), np.full_like(pinch, 1e4)
    for _ in range(200):
        middle = (low + high) / 2
        value = middle - 2 + np.log(middle - 1)
        low = np.where(value < pinch, middle, low)
        high = np.where(value < pinch, high, middle)
    q = (low + high) / 2
    return specific * (q * q - 1)


@pytest.mark.parametrize("specific", [1e-9, 3e-8])
def test_strong_inversion_fit_of_known_specific_current(specific):
    vgs = np.arange(0.0, 1.8 + 1e-9, gmid.VGS_STEP)
    drain = acm_drain(vgs, specific)
    _, gm_id = gmid.characterise(vgs, drain)
    assert gmid.specific_current_strong(vgs, drain, gm_id, 27.0) == pytest.approx(specific, rel=0.2)


def test_weak_method_of_known_specific_current():
    vgs = np.arange(0.0, 1.8 + 1e-9, gmid.VGS_STEP)
    drain = acm_drain(vgs, 2e-9)
    _, gm_id = gmid.characterise(vgs, drain)
    assert gmid.specific_current_weak(drain, gm_id) == pytest.approx(2e-9, rel=0.05)
    assert gm_id.max() * 1.3 * PHI_T == pytest.approx(1.0, rel=0.02)


def test_strong_fit_needs_its_window():
    vgs = np.linspace(0, 1.0, 501)
    drain = acm_drain(vgs, 1e-9)
    _, gm_id = gmid.characterise(vgs, drain)
    with pytest.raises(SystemExit):
        gmid.specific_current_strong(vgs, drain, gm_id, 27.0)
