# trim_reach_down, attempt 5: current DAC with a lighter bias tap and a faster output latch

## Change

From attempt 4: the bias taps are 100 kohm (from 40 kohm), so the preamp gain recovers, and the pull
toward vdd is 15 kohm, which puts the bias 77 % of the way from the preamp's output common mode to
vdd. The bias capacitor is 100 fF (from 60 fF). The sign switches are 20 fins (from 16), which sets
the nominal full scale near 85 mV at the pad at every corner. The output inverters and NOR latch are
4 fins with 8-fin pull-ups (from 2 and 4), and the `offset` bench reads each output about 150 ps
after its decision (from 110 ps), so a decision close to the threshold has settled. The slicer has
45 MOSFETs.

## Run

    signoff sim signoff/bocca_dq.toml offset --corner tt --out build/h_slicer/dac2_tt
    signoff sim signoff/bocca_dq.toml offset --corner ss --out build/h_slicer/dac2_ss
    signoff sim signoff/bocca_dq.toml offset --corner ff --out build/h_slicer/dac2_ff

## Figures

Worst of both slicers over 20 seeds (transistors, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Reach down | 60.2 mV | 63.3 mV | 60.2 mV |
| Trimmed offset | 5.6 mV | 6.4 mV | 5.6 mV |
| Untrimmed offset | 19.9 mV | 19.1 mV | 19.1 mV |
| Reach searches past the 200 mV window (lower bounds) | 1 of 80 | 0 of 80 | 1 of 80 |
| Preamp gain (nominal) | 1.676 | 1.574 | 1.869 |
| CPU time of the bench | 486 s | 493 s | 517 s |

The reach meets the 40 mV limit and the 48 mV aim at every corner.
