from pathlib import Path

import numpy as np
import pytest

from measure import impedance

TABLE = Path(__file__).parent / "cases" / "leg_table.csv"


def table():
    data = np.loadtxt(TABLE, delimiter=",", comments="#", skiprows=2)
    assert np.array_equal(data[:, 0], np.arange(128))
    return data[:, 1]


def sweep(profile):
    """Voltages across a leg from 0.3 to 0.7 V and the currents of a 240 ohm leg bent by profile(v)."""
    across = np.linspace(0.3, 0.7, 41)
    return across, across / (240.0 * profile(across))


# Code search
def test_code_nearest_240_ohm():
    print("searching the known table for 240 ohm")
    ohms = table()
    code = impedance.nearest_code(ohms)
    assert code == 64
    assert ohms[code] == pytest.approx(240.0)


def test_code_for_other_targets():
    ohms = table()
    assert impedance.nearest_code(ohms, 480.0) == 28
    assert impedance.nearest_code(ohms, 150.0) == 123


def test_reversed_code_order_fails():
    with pytest.raises(impedance.ImpedanceError, match="does not fall"):
        impedance.nearest_code(table()[::-1])


def test_target_out_of_range_fails():
    with pytest.raises(impedance.ImpedanceError, match="outside"):
        impedance.nearest_code(table(), 100.0)


# Step between codes
def test_step_of_known_table():
    print("largest step within 8 codes of 64")
    ohms = table()
    expected = 100.0 * ((12000 / 56 + 52.5) / (12000 / 57 + 52.5) - 1.0)
    assert impedance.step_pct_max(ohms, 64) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(1.43, abs=0.01)


@pytest.mark.parametrize("where", [60, 68])
def test_step_worst_on_either_side(where):
    ohms = table()
    ohms[:where + 1] += 10.0
    found = impedance.step_pct_max(ohms, 64)
    assert found == pytest.approx(100.0 * (ohms[where] / ohms[where + 1] - 1.0), rel=1e-6)
    assert found > 4.0


def test_step_outside_window_ignored():
    ohms = table()
    ohms[:40] += 50.0
    assert impedance.step_pct_max(ohms, 64) < 1.5


# Linearity over the pad swing
def test_linearity_known_bend():
    print("linearity of a leg that rises 12 % and falls 5 %")
    across, current = sweep(lambda v: np.interp(v, [0.3, 0.35, 0.7], [0.95, 1.0, 1.12]))
    assert impedance.linearity_pct(across, current, 240.0) == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("flip", [False, True])
def test_linearity_worst_in_both_orders(flip):
    across, current = sweep(lambda v: np.interp(v, [0.3, 0.35, 0.7], [0.88, 1.0, 1.05]))
    if flip:
        across, current = across[::-1], current[::-1]
    assert impedance.linearity_pct(across, current, 240.0) == pytest.approx(12.0, abs=1e-6)


def test_linearity_against_reference():
    across, current = sweep(lambda v: np.ones_like(v))
    assert impedance.linearity_pct(across, current, 120.0) == pytest.approx(100.0)


def test_linearity_skips_points_near_rail():
    across, current = sweep(lambda v: np.ones_like(v))
    across = np.append(across, 0.01)
    current = np.append(current, 1e-3)
    assert impedance.linearity_pct(across, current, 240.0) == pytest.approx(0.0, abs=1e-9)


# Missing or garbled input
def test_missing_table_fails():
    with pytest.raises(OSError):
        np.loadtxt(TABLE.with_name("no_such_table.csv"))
    with pytest.raises(impedance.ImpedanceError):
        impedance.nearest_code([])


@pytest.mark.parametrize("bad", [
    lambda t: t[:127],
    lambda t: np.where(np.arange(128) == 70, np.nan, t),
    lambda t: np.where(np.arange(128) == 70, -1.0, t),
    lambda t: t.astype(str).tolist()[:-1] + ["ohm"],
])
def test_garbled_table_fails(bad):
    with pytest.raises(impedance.ImpedanceError):
        impedance.nearest_code(bad(table()))


def test_garbled_sweep_fails():
    across, current = sweep(lambda v: np.ones_like(v))
    with pytest.raises(impedance.ImpedanceError):
        impedance.linearity_pct(across[:-1], current, 240.0)
    with pytest.raises(impedance.ImpedanceError):
        impedance.linearity_pct(across, -current, 240.0)
    with pytest.raises(impedance.ImpedanceError):
        impedance.leg_ohms(across, np.zeros_like(current))
    with pytest.raises(impedance.ImpedanceError):
        impedance.linearity_pct(across, current, float("nan"))
