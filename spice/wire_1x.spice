* Wire-load estimate, the default (signoff/bocca_dq.toml [vars] wires = "1x")
* Every leaf net carries cwire to ground, and every route estimate between the leaves (the Cw_ capacitors of
* the levels above) is scaled by wscale.
.param cwire=0.15f
.param wscale=1
