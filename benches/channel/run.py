"""Channel bench"""

import sys
from pathlib import Path

from measure import channel, spice

LIBRARY = Path("benches/lib/channel.spice").resolve()
Z0 = 40
TARGET_HZ = 4e9

# Both ports of every S-parameter below are referenced to Z0 = 40 ohm, the DQS pair to 80 ohm
# differential. Insertion loss is -20 log10 |S21|, so it is a positive number of dB.
AC_DECK = """* Channel insertion loss
{header}.include "{library}"

* Victim driven, aggressors terminated
Vdq dq_source 0 dc 0 ac 1
Rdq_source dq_source dq_near {z0}
Xdq agg1_near dq_near agg2_near agg1_far dq_far agg2_far chan_dq3
Ragg1_near agg1_near 0 {z0}
Ragg2_near agg2_near 0 {z0}
Ragg1_far agg1_far 0 {z0}
Rdq_far dq_far 0 {z0}
Ragg2_far agg2_far 0 {z0}

* DQS pair driven differentially
Vt t_source 0 dc 0 ac 0.5
Vc c_source 0 dc 0 ac 0.5 180
Rt_source t_source t_near {z0}
Rc_source c_source c_near {z0}
Xdqs t_near c_near t_far c_far chan_dqs
Rt_far t_far 0 {z0}
Rc_far c_far 0 {z0}

.control
set num_threads=1
ac lin 1600 10e6 16e9
let dq_real = real(v(dq_far))
let dq_imag = imag(v(dq_far))
let dqs_real = real(v(t_far) - v(c_far))
let dqs_imag = imag(v(t_far) - v(c_far))
wrdata dq_s21.txt dq_real dq_imag
wrdata dqs_s21.txt dqs_real dqs_imag
.endc
"""

# The pulse is 125 ps wide at 50 % with 40 ps edges, and launches 0.5 V into the line from 1 V behind Z0.
# NEXT and FEXT are the victim's largest excursion at its near and far end, with both aggressors pulsed
# together, in percent of that 0.5 V. The victim's own pulse peak is given the same way.
PULSE = "pwl(0 0 100p 0 140p 1 225p 1 265p 0)"
INCIDENT = 0.5

TRAN_DECK = """* Channel crosstalk and pulse
{header}.include "{library}"

* Both aggressors pulsed together, victim quiet
Vagg1 agg1_source 0 {pulse}
Vagg2 agg2_source 0 {pulse}
Ragg1_source agg1_source agg1_near {z0}
Ragg2_source agg2_source agg2_near {z0}
Xtalk agg1_near dq_near agg2_near agg1_far dq_far agg2_far chan_dq3
Rdq_near dq_near 0 {z0}
Ragg1_far agg1_far 0 {z0}
Rdq_far dq_far 0 {z0}
Ragg2_far agg2_far 0 {z0}

* Victim pulsed alone
Vself self_source 0 {pulse}
Rself_source self_source self_near {z0}
Xself self_agg1_near self_near self_agg2_near self_agg1_far self_far self_agg2_far chan_dq3
Rself_agg1_near self_agg1_near 0 {z0}
Rself_agg2_near self_agg2_near 0 {z0}
Rself_agg1_far self_agg1_far 0 {z0}
Rself_far self_far 0 {z0}
Rself_agg2_far self_agg2_far 0 {z0}

.control
set num_threads=1
tran 0.5p 3n 0 0.5p
wrdata crosstalk.txt v(dq_near) v(dq_far) v(self_far)
.endc
"""


def main():
    folder = spice.run_folder()
    header = spice.header(netlist=False)
    if not LIBRARY.is_file():
        raise spice.SimulationError(f"no channel library at {LIBRARY}")

    # Run the sweep
    print("running the 10 MHz to 16 GHz sweep of chan_dq3 and chan_dqs")
    spice.run(AC_DECK.format(header=header, library=LIBRARY, z0=Z0), folder, "channel_ac")
    freq, dq = channel.read_s21(folder / "dq_s21.txt", scale=2)
    _, dqs = channel.read_s21(folder / "dqs_s21.txt", scale=2)
    loss = channel.loss_db(freq, dq, TARGET_HZ)
    dqs_loss = channel.loss_db(freq, dqs, TARGET_HZ)
    print(f"victim and DQS loss read at {TARGET_HZ / 1e9:g} GHz from {freq.size} points")

    # Run the pulses
    print("running a 125 ps pulse on both aggressors and on the victim alone")
    spice.run(TRAN_DECK.format(header=header, library=LIBRARY, z0=Z0, pulse=PULSE), folder, "channel_tran")
    _, waves = spice.read_wrdata(folder / "crosstalk.txt", ["near", "far", "self"])
    next_pct = channel.peak_pct(waves["near"], INCIDENT)
    fext_pct = channel.peak_pct(waves["far"], INCIDENT)
    pulse_pct = channel.peak_pct(waves["self"], INCIDENT)

    # Report the figures
    print(f"loss_db = {loss:.4f}")
    print(f"dqs_loss_db = {dqs_loss:.4f}")
    print(f"next_pct = {next_pct:.3f}")
    print(f"fext_pct = {fext_pct:.3f}")
    print(f"pulse_peak_pct = {pulse_pct:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"channel bench failed: {error}")
        sys.exit(1)
