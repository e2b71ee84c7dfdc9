"""Channel model and measurement tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import channel, spice

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "benches" / "lib" / "channel.spice"
CASES = ROOT / "tests" / "cases"

# Pulse of the comparison: 0.5 V launched into 40 ohm, 125 ps wide at 50 %, 40 ps edges
INCIDENT = 0.5
WIDTH = 125e-12
RISE = 40e-12
START = 100e-12
STEP_HZ = 50e6
POINTS = 1600

# Agreement between the transient and the inverse FFT of S21
PEAK_TOLERANCE = 0.03
TIME_TOLERANCE = 5e-12
SHAPE_TOLERANCE = 0.03

TERMINATIONS = """Rsource source dq_near 40
Xdq agg1_near dq_near agg2_near agg1_far dq_far agg2_far chan_dq3
Ragg1_near agg1_near 0 40
Ragg2_near agg2_near 0 40
Ragg1_far agg1_far 0 40
Rdq_far dq_far 0 40
Ragg2_far agg2_far 0 40
"""

AC_DECK = f"""* Channel S21 for the pulse comparison
.include "{LIBRARY}"
Vsource source 0 dc 0 ac 1
{TERMINATIONS}
.control
set num_threads=1
ac lin {POINTS} {STEP_HZ:g} {STEP_HZ * POINTS:g}
let s21_real = real(v(dq_far))
let s21_imag = imag(v(dq_far))
wrdata s21.txt s21_real s21_imag
.endc
"""

TRAN_DECK = f"""* Channel pulse response
.include "{LIBRARY}"
Vsource source 0 pwl(0 0 {START:g} 0 {START + RISE:g} 1 {START + WIDTH:g} 1 {START + WIDTH + RISE:g} 0)
{TERMINATIONS}
.control
set num_threads=1
tran 0.25p 6n 0 0.25p
wrdata pulse.txt v(dq_far)
.endc
"""


@pytest.fixture(scope="module")
def responses(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")

    # Run the sweep and the pulse
    print("running chan_dq3 S21 from 50 MHz to 80 GHz")
    spice.run(AC_DECK, folder, "s21")
    print("running chan_dq3 with a 125 ps pulse")
    spice.run(TRAN_DECK, folder, "pulse")

    freq, s21 = channel.read_s21(folder / "s21.txt", scale=2)
    time, waves = spice.read_wrdata(folder / "pulse.txt", ["far"])
    return freq, s21, time, waves["far"]


def compare(freq, s21, time, wave):
    """Peak ratio, peak time offset and worst error over the run, in that order."""
    fft_time, fft_wave = channel.pulse_response(freq, s21, INCIDENT, WIDTH, RISE, START)
    inside = fft_time <= time[-1]
    fft_time, fft_wave = fft_time[inside], fft_wave[inside]
    tran_wave = np.interp(fft_time, time, wave)
    peak = np.max(np.abs(tran_wave))
    return (np.max(np.abs(fft_wave)) / peak,
            fft_time[np.argmax(np.abs(fft_wave))] - fft_time[np.argmax(np.abs(tran_wave))],
            np.max(np.abs(fft_wave - tran_wave)) / peak)


def agrees(ratio, offset, error):
    return abs(ratio - 1) <= PEAK_TOLERANCE and abs(offset) <= TIME_TOLERANCE and error <= SHAPE_TOLERANCE


def test_pulse_matches_inverse_fft_of_s21(responses):
    freq, s21, time, wave = responses
    ratio, offset, error = compare(freq, s21, time, wave)
    print(f"peak ratio {ratio:.4f}, peak offset {offset * 1e12:.2f} ps, worst error {100 * error:.2f} %")
    assert agrees(ratio, offset, error)


def test_comparison_rejects_wrong_s21(responses):
    freq, s21, time, wave = responses

    # Take S21 at twice the frequency, with the wrong sign, and conjugated
    doubled = s21[1::2]
    cases = {
        "doubled frequency": (freq[: doubled.size], doubled),
        "wrong sign": (freq, -s21),
        "conjugate": (freq, np.conj(s21)),
    }
    for name, (axis, transfer) in cases.items():
        ratio, offset, error = compare(axis, transfer, time, wave)
        print(f"{name}: peak ratio {ratio:.3f}, offset {offset * 1e12:.1f} ps, worst error {100 * error:.1f} %")
        assert not agrees(ratio, offset, error), name


def test_library_matches_fit():
    print("comparing the channel library with its fit")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "channel" / "fit.py"), "--check"],
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0


def test_loss_known_answers():
    freq = np.array([1e9, 2e9, 4e9, 8e9])
    assert channel.loss_db(freq, np.full(4, 0.5), 4e9) == pytest.approx(6.0206, abs=1e-4)

    # Interpolate on log frequency between 2 and 8 dB
    s21 = 10 ** (-np.array([0.0, 2.0, 5.0, 8.0]) / 20)
    assert channel.loss_db(freq, s21, 4e9) == pytest.approx(5.0, abs=1e-9)
    assert channel.loss_db(freq, s21, np.sqrt(4e9 * 8e9)) == pytest.approx(6.5, abs=1e-9)
    assert channel.loss_db(freq, s21 * np.exp(1j * freq), 2e9) == pytest.approx(2.0, abs=1e-9)


def test_loss_rejects_bad_input():
    freq = np.array([1e9, 2e9, 4e9])
    with pytest.raises(ValueError):
        channel.loss_db(freq, np.ones(3), 8e9)
    with pytest.raises(ValueError):
        channel.loss_db(freq, np.array([1.0, 0.0, 0.5]), 2e9)
    with pytest.raises(ValueError):
        channel.loss_db(freq, np.ones(2), 2e9)


def test_pulse_response_of_a_delay():
    step = 100e6
    freq = step * np.arange(1, 2001)
    delay = 300e-12
    time, wave = channel.pulse_response(freq, np.exp(-2j * np.pi * freq * delay), 1.0, WIDTH, RISE, START)

    # Build the delayed trapezoid by hand
    edge = START + delay
    expected = np.clip(np.minimum((time - edge) / RISE, (edge + WIDTH + RISE - time) / RISE), 0, 1)
    assert np.max(np.abs(wave - expected)) < 0.01
    assert time[np.argmax(wave > 0.5)] == pytest.approx(edge + RISE / 2, abs=5e-12)

    # Invert the sign and halve the gain
    _, negative = channel.pulse_response(freq, -0.5 * np.exp(-2j * np.pi * freq * delay), 1.0, WIDTH, RISE,
                                         START)
    assert np.min(negative) == pytest.approx(-0.5, abs=0.01)


def test_pulse_response_rejects_a_gapped_sweep():
    freq = 1e9 * np.array([1, 2, 3, 5, 6, 7, 8, 9])
    with pytest.raises(ValueError):
        channel.pulse_response(freq, np.ones(8), 1.0, WIDTH, RISE, START)
    with pytest.raises(ValueError):
        channel.pulse_response(freq + 0.5e9, np.ones(8), 1.0, WIDTH, RISE, START)


def test_peak_picks_the_larger_excursion_in_either_order():
    assert channel.peak_pct([0.0, 0.03, -0.05, 0.0], 0.5) == pytest.approx(10.0)
    assert channel.peak_pct([0.0, -0.05, 0.03, 0.0], 0.5) == pytest.approx(10.0)
    assert channel.peak_pct([0.0, 0.05, -0.03, 0.0], 0.5) == pytest.approx(10.0)
    assert channel.peak_pct([0.0, -0.03, 0.05, 0.0], 0.5) == pytest.approx(10.0)


def test_peak_rejects_bad_input():
    with pytest.raises(ValueError):
        channel.peak_pct([0.1, 0.2], 0.0)
    with pytest.raises(ValueError):
        channel.peak_pct([], 0.5)
    with pytest.raises(ValueError):
        channel.peak_pct([0.1, float("nan")], 0.5)


def test_read_s21_known_file():
    freq, s21 = channel.read_s21(CASES / "channel_s21.txt", scale=2)
    assert freq == pytest.approx([1e9, 2e9, 4e9])
    assert s21 == pytest.approx([0.8 - 0.2j, 0.6 - 0.4j, -0.2 - 0.4j])


def test_read_s21_rejects_bad_files(tmp_path):
    with pytest.raises(spice.SimulationError):
        channel.read_s21(tmp_path / "missing.txt")

    # Drop the imaginary column
    (tmp_path / "short.txt").write_text("1e9 0.4\n2e9 0.3\n")
    with pytest.raises(spice.SimulationError):
        channel.read_s21(tmp_path / "short.txt")

    # Put the sweep out of order
    (tmp_path / "order.txt").write_text("2e9 0.4 2e9 0\n1e9 0.3 1e9 0\n")
    with pytest.raises(spice.SimulationError):
        channel.read_s21(tmp_path / "order.txt")

    # Garble a number
    (tmp_path / "text.txt").write_text("1e9 0.4 1e9 x\n2e9 0.3 2e9 0\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        channel.read_s21(tmp_path / "text.txt")
