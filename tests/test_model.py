import numpy as np
import pytest

from benches import model
from snipe import measure


def kinked(phase, up, dn, kink, offset):
    return np.where(phase >= kink, up * (phase - kink), dn * (phase - kink)) + offset


PHASE = np.linspace(-150e-12, 150e-12, 13)


# PUMP VIEW AGAINST THE TRANSISTORS
def test_pump_agreement_of_equal_curves_is_zero():
    curve = (PHASE, kinked(PHASE, 100e-6, 80e-6, -20e-12, 1e-15))
    slope, offset, fit = model.pump_agreement(curve, curve)
    assert slope < 1e-6 and offset < 1e-6
    assert fit["up"] == pytest.approx(100e-6, rel=1e-3)


def test_pump_agreement_takes_the_worse_side_in_either_order():
    transistors = (PHASE, kinked(PHASE, 100e-6, 80e-6, -20e-12, 0.0))
    up_off = (PHASE, kinked(PHASE, 106e-6, 80e-6, -20e-12, 0.0))
    dn_off = (PHASE, kinked(PHASE, 100e-6, 84.8e-6, -20e-12, 0.0))
    assert model.pump_agreement(transistors, up_off)[0] == pytest.approx(6.0, abs=0.1)
    assert model.pump_agreement(transistors, dn_off)[0] == pytest.approx(6.0, abs=0.1)
    # a view at half the gain is 50 % off, not 100 % or 200 %
    half = (PHASE, kinked(PHASE, 50e-6, 40e-6, -20e-12, 0.0))
    assert model.pump_agreement(transistors, half)[0] == pytest.approx(50.0, abs=0.5)


def test_pump_agreement_offset_is_a_share_of_the_charge_at_100_ps():
    transistors = (PHASE, kinked(PHASE, 100e-6, 80e-6, -20e-12, 0.0))
    shifted = (PHASE, kinked(PHASE, 100e-6, 80e-6, -20e-12, 0.45e-15))
    # 0.45 fC against 90 uA times 100 ps, 9 fC
    assert model.pump_agreement(transistors, shifted)[1] == pytest.approx(5.0, abs=0.1)


def test_pump_agreement_refuses_garbled_curves():
    with pytest.raises(measure.MeasureError):
        model.pump_agreement((PHASE[:4], PHASE[:4]), (PHASE, PHASE))
    bad = kinked(PHASE, 100e-6, 80e-6, 0.0, 0.0)
    bad[3] = np.nan
    with pytest.raises(measure.MeasureError):
        model.pump_agreement((PHASE, bad), (PHASE, bad))


# ICARUS SHIM REPORTS
def test_small_reversal_accepts_only_a_step_back_under_one_time_step():
    line = "Error: time reversal (9.782077e-06->9.782066035e-06) in Icarus Shim VPI!"
    assert model.small_reversal(line, 66e-12)
    assert not model.small_reversal(line, 5e-12)
    assert not model.small_reversal("Error: time reversal (1e-06->2e-06) in Icarus Shim VPI!", 66e-12)
    assert not model.small_reversal("Error: time reversal (garbled) in Icarus Shim VPI!", 66e-12)
    assert not model.small_reversal("Error: no such vector", 66e-12)


# LOGIC BENCH CASES
def test_every_harness_case_has_a_run_length():
    import re

    text = model.HARNESS.read_text()
    cases = set(re.findall(r'case_name == "(\w+)"', text))
    assert cases - {"relock"} == set(model.CASE_LENGTH_US)
