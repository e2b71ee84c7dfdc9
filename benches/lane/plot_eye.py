"""Read eye plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import eye  # noqa: E402

# The pad waveform that `signoff sim signoff/bocca_dq.toml lane --corner CORNER` leaves behind
DEFAULT = "build/signoff/bocca_dq.sim.lane/spec/lane/{corner}/read_eye.npz"
OUTPUT = "doc/img/read_eye_{corner}.png"


def main(corner="tt", source=None):
    source = Path(source or DEFAULT.format(corner=corner))
    output = Path(OUTPUT.format(corner=corner))
    if not source.is_file():
        raise SystemExit(f"no eye data at {source}; run the lane bench at {corner} first")
    data = np.load(source)
    ui, start = float(data["ui"]), float(data["start"])
    thresholds = {name: float(data[f"threshold_{name}"]) for name in ("even", "odd")}
    bits = data["bits"]
    print(f"plot_eye: folding {len(bits)} UI from {source}")

    # Fold two UI per trace, with one eye in the middle
    phases, samples = eye.fold(data["time"], data["pad"], ui, start - ui / 2, len(bits) - 1, points=128)
    after = np.vstack([samples[1:], samples[-1:]])
    traces = np.hstack([samples, after])[:-1]
    axis = np.arange(traces.shape[1]) / 128 * ui * 1e12
    results = {name: eye.eye(data["time"], data["pad"], ui, level, start, bits) for name, level in thresholds.items()}

    # Draw
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for trace in traces:
        axes.plot(axis, trace, color="tab:blue", alpha=0.08, linewidth=0.8)
    for (name, level), color in zip(thresholds.items(), ("tab:red", "tab:orange")):
        found = results[name]
        axes.axhline(level, color=color, linewidth=1.0,
                     label=f"{name} slicer {level:.3f} V: {found.height * 1e3:.0f} mV, {found.width:.2f} UI")
    height = min(found.height for found in results.values())
    width = min(found.width for found in results.values())
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("pad voltage (V)")
    axes.set_title(f"Read eye at the pad, {corner}: {height * 1e3:.0f} mV, {width:.2f} UI at the slicers' thresholds")
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot_eye: wrote {output}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
