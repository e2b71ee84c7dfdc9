# trim_reach_up, attempt 1: slicer input pair width

## Change

The trim switched extra input-pair fingers on one side of the StrongARM slicer, so its reach
followed the share of those fingers in the pair. The slicer input pair was tried at 16, 12 and 14
fins, and 14 fins was kept.

## Run

`offset` bench (20 fixed seeds, both slicers), as in the design notes under "Preamp and slicer". The
design notes record no command line and no figure for each fin count separately. These runs were not
repeated for this record.

## Figures

The design notes give one figure for the state after this attempt and attempts 2 and 3 together: the
worst reach over 20 seeds was 30 mV at tt, 39 mV at ss and 27 mV at ff, against a nominal of about
62 mV (limit: at least 40 mV above the untrimmed threshold).
