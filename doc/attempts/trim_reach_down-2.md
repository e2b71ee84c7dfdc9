# trim_reach_down, attempt 2: wider precharge devices

## Change

The 2-fin precharge devices of the slicer did not reset the latch within 105 ps, and the reach fell
by 30 %. They were widened to 8 fins, and the `offset` bench was changed to precede every decision
with a real precharge.

## Run

`offset` bench (20 fixed seeds, both slicers), as in the design notes under "Preamp and slicer"
("Reach lost on back-to-back decisions"). The design notes record no command line. These runs were
not repeated for this record.

## Figures

The design notes give the 30 % loss of reach with 2-fin devices, and for the state after attempts 1
to 3 a worst reach over 20 seeds of 30 mV at tt, 39 mV at ss and 27 mV at ff (limit: at least 40
mV).
