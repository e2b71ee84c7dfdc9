# trim_reach_down, attempt 3: preamp bias resizing

## Change

The bias reference and tail mirror of `rx_preamp` ran in weak inversion, so threshold mismatch moved
the preamp gain from 0.98 to 2.19 over seeds, and the trim reach at the pad with it. The reference
was widened to 128 fins and the tail to 256 fins.

## Run

`offset` bench (20 fixed seeds, both slicers), as in the design notes under "Preamp and slicer"
("Preamp gain spread with mismatch"). The design notes record no command line. Those runs were not
repeated for this record, except the tt run below.

## Figures

As recorded in the design notes: preamp gain 1.57 to 1.89 over 8 seeds and 1.65 to 1.96 nominal over
corners, and a worst reach over 20 seeds of 30 mV at tt, 39 mV at ss and 27 mV at ff for the state
after attempts 1 to 3. The datasheet quotes 41.6 mV at tt, 39.2 mV at ss and 29.7 mV at ff for the
same design, from a signoff run on a clean clone.

The same design was run again at tt while the current DAC was built, with the netlist of that time
(before junction geometry was added to the leaf netlists):

    signoff sim signoff/bocca_dq.toml offset --corner tt --out build/h_slicer/base_tt

| Figure (worst of 20 seeds) | tt |
|---|---|
| Reach down | 41.6 mV |
| Untrimmed offset | 23.6 mV |
| Trimmed offset | 4.1 mV |
| CPU time of the bench | 656 s |
