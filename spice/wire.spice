* Wire-load estimate
* Every leaf net carries cwire to ground. The wire-load study runs with 0.30 fF.
.param cwire=0.15f
