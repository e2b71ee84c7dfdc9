* Wire-load estimate doubled, for the wire-load study (signoff sim -D wires=2x, make wire-study)
* Every leaf net carries cwire to ground, and every route estimate between the leaves (the Cw_ capacitors of
* the levels above) is scaled by wscale.
.param cwire=0.30f
.param wscale=2
