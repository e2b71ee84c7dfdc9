"""Supply energy tests"""

import numpy as np
import pytest

from measure import energy


def test_constant_current_known_answer():
    print("integrating 1 mA at 0.7 V over 10 ns")
    time = np.linspace(0, 20e-9, 201)
    result = energy.supply_energy(time, np.full_like(time, 0.7), np.full_like(time, 1e-3), 5e-9, 15e-9)
    assert result == pytest.approx(7e-12, rel=1e-9)


def test_window_clips_a_ramp():
    print("integrating a current ramp over a window between samples")
    time = np.linspace(0, 10e-9, 11)
    current = time / 10e-9 * 2e-3
    result = energy.supply_energy(time, np.ones_like(time), current, 2.5e-9, 7.5e-9)
    assert result == pytest.approx(1e-3 * 5e-9, rel=1e-9)


def test_pulses_count_their_charge():
    print("integrating 1 pC pulses at 0.7 V")
    time = np.linspace(0, 8e-9, 8001)
    current = np.where((time % 1e-9) < 0.1e-9, 10e-3, 0.0)
    assert energy.supply_energy(time, np.full_like(time, 0.7), current, 0, 8e-9) == pytest.approx(5.6e-12, rel=0.01)


def test_per_bit():
    assert energy.per_bit_pj(7e-12, 14) == pytest.approx(0.5)
    with pytest.raises(energy.EnergyError):
        energy.per_bit_pj(7e-12, 0)


def test_sign_swapped_current_fails():
    print("integrating a current given with the ngspice sign")
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(energy.EnergyError):
        energy.supply_energy(time, np.full_like(time, 0.7), np.full_like(time, -1e-3), 0, 10e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 4e-9)])
def test_window_outside_fails(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(energy.EnergyError):
        energy.supply_energy(time, np.ones_like(time), np.ones_like(time), start, stop)


@pytest.mark.parametrize("damage", ["nan", "backwards", "short"])
def test_garbled_data_fails(damage):
    time = np.linspace(0, 10e-9, 11)
    current = np.full_like(time, 1e-3)
    if damage == "nan":
        current[3] = np.nan
    elif damage == "backwards":
        time[3] = time[2]
    else:
        current = current[:-1]
    with pytest.raises(energy.EnergyError):
        energy.supply_energy(time, np.ones_like(time), current, 0, 9e-9)
