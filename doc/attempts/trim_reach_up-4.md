# trim_reach_up, attempt 4: current DAC in the slicer

## Change

The finger trim was replaced by a current DAC in `sa_slicer`. Two banks of binary-weighted 2-fin
sources (m = 8, 4, 2, 1) hang on dp and dm, each source in series with a matching trim_mag switch.
Each bank returns to the tail through a 16-fin sign switch, so trim_sign selects one bank (sign 0
draws from dm and raises the threshold). Both sign switches are driven by matched 4-fin inverters.
The source gates sit on a bias node tapped from the slicer inputs (40 kohm from each of inp and inm)
and pulled toward vdd by 15 kohm, with 60 fF to vss, so the bias follows the preamp's output common
mode. The `offset` bench searches the reach up to 200 mV in 7 steps and counts a search that never
flips as a lower bound. The slicer went from 67 to 45 MOSFETs.

## Run

    signoff sim signoff/bocca_dq.toml offset --corner tt --out build/h_slicer/dac1_tt
    signoff sim signoff/bocca_dq.toml offset --corner ss --out build/h_slicer/dac1_ss
    signoff sim signoff/bocca_dq.toml offset --corner ff --out build/h_slicer/dac1_ff

## Figures

Worst of both slicers over the seeds run (transistors, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Seeds | 20 | 17, then the bench failed | 20 |
| Reach up | 53.9 mV | 57.0 mV | 52.3 mV |
| Trimmed offset | 4.9 mV | 5.6 mV | 4.9 mV |
| Untrimmed offset | 20.6 mV | 20.6 mV | 19.1 mV |
| Preamp gain (nominal) | 1.565 | 1.471 | 1.745 |
| CPU time of the bench | 422 s | failed after 17 seeds | 464 s |

At ss the even slicer of seed 18 had not resolved 110 ps after its decision (q 0.17 V, qb 0.05 V),
and the bench stopped. The ss figures above are from the 17 seeds that finished, read from the bench
log. The reach up met the 48 mV aim wherever the bench finished, but the reach down did not at ff
(47.7 mV), see trim_reach_down-4.md. The preamp gain at tt fell from 1.76 to 1.57 because the bias
taps of two slicers load the preamp outputs with 20 kohm.
