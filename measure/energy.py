"""Supply energy over a window"""

import numpy as np


class EnergyError(ValueError):
    pass


def supply_energy(time, volts, current, start, stop):
    """Energy (J) that a supply delivers between START and STOP.

    CURRENT is the current out of the supply's positive terminal into the circuit. ngspice reports a
    source's current the other way round, so negate i(vsource) before the call. A negative total
    raises, because a supply of this design never returns energy over a whole window.
    """
    time, volts, current = (np.asarray(values, dtype=float) for values in (time, volts, current))
    if time.ndim != 1 or len(time) < 2 or volts.shape != time.shape or current.shape != time.shape:
        raise EnergyError("time, voltage and current must be flat arrays of the same length")
    power = volts * current
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(power))):
        raise EnergyError("the supply data holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise EnergyError("time must rise strictly")
    if not (time[0] <= start < stop <= time[-1]):
        raise EnergyError(f"window {start:.4g} to {stop:.4g} s is not inside {time[0]:.4g} to {time[-1]:.4g} s")

    # Clip the trapezoids to the window
    inside = (time > start) & (time < stop)
    edges = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(edges, time, power)
    energy = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(edges)))
    if energy < 0:
        raise EnergyError(f"the supply returned {-energy:.4g} J over the window; check the current's sign")
    return energy


def per_bit_pj(energy, bits):
    """Energy per bit in pJ."""
    if bits < 1:
        raise EnergyError(f"no bits to share the energy over ({bits})")
    return energy / bits * 1e12
