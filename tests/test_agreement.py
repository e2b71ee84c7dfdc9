"""Model agreement tests"""

import math

import pytest

from measure import agreement


def test_known_answers():
    print("comparing a 120 mV model eye with a 100 mV lane eye, and the reverse")
    assert agreement.percent(120.0, 100.0) == pytest.approx(20.0)
    assert agreement.percent(100.0, 120.0) == pytest.approx(100.0 / 6)


def test_reference_is_the_transistors():
    print("a factor of 2 either way")
    assert agreement.percent(0.5, 1.0) == pytest.approx(50.0)
    assert agreement.percent(2.0, 1.0) == pytest.approx(100.0)


def test_equal_figures_agree():
    assert agreement.percent(0.891, 0.891) == 0.0


@pytest.mark.parametrize("model, transistors", [(1.0, 0.0), (1.0, -0.2), (-1.0, 1.0), (math.nan, 1.0),
                                                (1.0, math.inf), (None, 1.0), ("wide", 1.0)])
def test_bad_figures_fail(model, transistors):
    with pytest.raises(agreement.AgreementError):
        agreement.percent(model, transistors)
