"""Channel loss plot

Generates doc/img/channel_loss.png from an ngspice sweep of chan_dq3 and chan_dqs.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import channel, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "benches" / "lib" / "channel.spice"
IMAGE = ROOT / "doc" / "img" / "channel_loss.png"
FOLDER = ROOT / "build" / "channel_plot"
TARGET_HZ = 4e9

DECK = f"""* Channel loss for the plot
.include "{LIBRARY}"

* Victim driven, aggressors terminated
Vdq dq_source 0 dc 0 ac 1
Rdq_source dq_source dq_near 40
Xdq agg1_near dq_near agg2_near agg1_far dq_far agg2_far chan_dq3
Ragg1_near agg1_near 0 40
Ragg2_near agg2_near 0 40
Ragg1_far agg1_far 0 40
Rdq_far dq_far 0 40
Ragg2_far agg2_far 0 40

* One DQS line, the other terminated
Vt t_source 0 dc 0 ac 1
Rt_source t_source t_near 40
Xdqs t_near c_near t_far c_far chan_dqs
Rc_near c_near 0 40
Rt_far t_far 0 40
Rc_far c_far 0 40

.control
set num_threads=1
ac dec 100 10e6 16e9
let dq_real = real(v(dq_far))
let dq_imag = imag(v(dq_far))
let dqs_real = real(v(t_far))
let dqs_imag = imag(v(t_far))
wrdata dq_s21.txt dq_real dq_imag
wrdata dqs_s21.txt dqs_real dqs_imag
.endc
"""


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)

    # Run the sweep
    print("running the 10 MHz to 16 GHz sweep")
    spice.run(DECK, FOLDER, "channel_plot")
    freq, dq = channel.read_s21(FOLDER / "dq_s21.txt", scale=2)
    _, dqs = channel.read_s21(FOLDER / "dqs_s21.txt", scale=2)
    loss = channel.loss_db(freq, dq, TARGET_HZ)
    print(f"loss_db = {loss:.3f} at 4 GHz")

    # Draw the curves and the 4 GHz point
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(freq / 1e9, -20 * np.log10(np.abs(dq)), label="DQ victim, aggressors terminated")
    axes.semilogx(freq / 1e9, -20 * np.log10(np.abs(dqs)), "--", label="one DQS line")
    axes.plot(TARGET_HZ / 1e9, loss, "o", color="black")
    axes.annotate(f"{loss:.2f} dB at 4 GHz", (TARGET_HZ / 1e9, loss), textcoords="offset points",
                  xytext=(-110, 12))
    axes.set_xlim(0.01, 16)
    axes.set_ylim(0, None)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss (dB), Z0 = 40 ohm")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()

    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE)
    print(f"wrote {IMAGE}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"channel plot failed: {error}")
        sys.exit(1)
