"""Channel loss and pulse figures"""

import numpy as np

from measure.spice import SimulationError, read_wrdata


def read_s21(path, scale=1.0):
    """Frequency and complex transfer from a wrdata file of a real and an imaginary vector, times scale."""
    freq, columns = read_wrdata(path, ["real", "imag"])
    transfer = scale * (columns["real"] + 1j * columns["imag"])
    if freq.size < 2 or not np.all(np.isfinite(freq)) or not np.all(np.isfinite(transfer)):
        raise SimulationError(f"{path} holds no usable sweep")
    if np.any(np.diff(freq) <= 0):
        raise SimulationError(f"{path} has a frequency axis that does not rise")
    return freq, transfer


def loss_db(freq, s21, at):
    """Insertion loss -20 log10 |S21| at one frequency, interpolated on a log frequency axis."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(s21))
    if freq.size != magnitude.size or freq.size < 2:
        raise ValueError("frequency and S21 differ in length or hold fewer than two points")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("S21 holds a zero or a non-finite point")
    return float(-np.interp(np.log(at), np.log(freq), 20 * np.log10(magnitude)))


def trapezoid_spectrum(freq, amplitude, width, rise, start):
    """Spectrum of a pulse with linear edges of 0-100 % time rise, 50 % width and its first edge at start."""
    centre = start + rise / 2 + width / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * rise)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_response(freq, s21, amplitude, width, rise, start):
    """Time axis and response to a trapezoid pulse, by inverse FFT of S21 on a uniform grid from df to N df.

    The DC point is |S21| at the first point with the sign of its real part. The window 1/df must hold the
    whole response.
    """
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.size != s21.size or freq.size < 8:
        raise ValueError("frequency and S21 differ in length or hold too few points")
    step = freq[0]
    if not np.allclose(freq, step * np.arange(1, freq.size + 1), rtol=1e-6, atol=0):
        raise ValueError("the sweep must be uniform from df to N df")

    bins = np.concatenate(([0.0], freq))
    transfer = np.concatenate(([np.copysign(abs(s21[0]), s21[0].real)], s21))
    spectrum = transfer * trapezoid_spectrum(bins, amplitude, width, rise, start)
    points = 2 * freq.size
    response = np.fft.irfft(spectrum, n=points) * points * step
    time = np.arange(points) / (points * step)
    return time, response


def peak_pct(wave, reference):
    """Largest excursion of a waveform of either sign, in percent of the reference amplitude."""
    wave = np.asarray(wave, dtype=float)
    if reference <= 0:
        raise ValueError("the reference amplitude must be positive")
    if wave.size == 0 or not np.all(np.isfinite(wave)):
        raise ValueError("the waveform is empty or holds a non-finite point")
    return float(100 * np.max(np.abs(wave)) / reference)
