* Clock load of one DQ

.subckt dq_clock_load clk_even clk_odd rclk vdd vss dqs=1
* Junction geometry on each device follows the leaves' rule in spice/junctions.py. Without it the
* inner drain node of a gate-only device has no path while its channel is off, and the lane stopped
* on a singular matrix at ff.

* The real clock pin draws 4.4, 5.0 and 5.8 fF at ss, tt and ff, which no single capacitor follows, so the
* stand-in is made of kit devices and carries no cscale. Part of the gate forms an inverter into 3 fF,
* because the real slicer tail drain and deserialiser inverter output switch with the clock and add their
* Miller charge late in each edge. The split was fitted on the clock_load bench.

* dqs sets how many DQs one instance stands for. Its devices and capacitors are multiplied rather than the
* instance repeated, because ngspice evaluates every device at every Newton iteration and the copies
* would all carry the same waveforms.

* slicer clock and deserialiser clock inverter on clk_even
Ninv_n_even out_even clk_even vss vss nmos_lvt l=20n nfin=38 asej=2.77e-14 adej=2.77e-14 psej=2.106e-06 pdej=2.106e-06 m={dqs}
Ninv_p_even out_even clk_even vdd vdd pmos_lvt l=20n nfin=14 asej=1.021e-14 adej=1.021e-14 psej=8.1e-07 pdej=8.1e-07 m={dqs}
cout_even out_even vss {3f*dqs}
Ngate_n_even vss clk_even vss vss nmos_lvt l=20n nfin=13 asej=9.477e-15 adej=9.477e-15 psej=7.56e-07 pdej=7.56e-07 m={dqs}
Ngate_p_even vdd clk_even vdd vdd pmos_lvt l=20n nfin=13 asej=9.477e-15 adej=9.477e-15 psej=7.56e-07 pdej=7.56e-07 m={dqs}
cw_even clk_even vss {2*cwire*dqs}

* the same on clk_odd
Ninv_n_odd out_odd clk_odd vss vss nmos_lvt l=20n nfin=38 asej=2.77e-14 adej=2.77e-14 psej=2.106e-06 pdej=2.106e-06 m={dqs}
Ninv_p_odd out_odd clk_odd vdd vdd pmos_lvt l=20n nfin=14 asej=1.021e-14 adej=1.021e-14 psej=8.1e-07 pdej=8.1e-07 m={dqs}
cout_odd out_odd vss {3f*dqs}
Ngate_n_odd vss clk_odd vss vss nmos_lvt l=20n nfin=13 asej=9.477e-15 adej=9.477e-15 psej=7.56e-07 pdej=7.56e-07 m={dqs}
Ngate_p_odd vdd clk_odd vdd vdd pmos_lvt l=20n nfin=13 asej=9.477e-15 adej=9.477e-15 psej=7.56e-07 pdej=7.56e-07 m={dqs}
cw_odd clk_odd vss {2*cwire*dqs}

* deserialiser word clock inverter on rclk
Ninv_n_rclk out_rclk rclk vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 m={dqs}
Ninv_p_rclk out_rclk rclk vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 m={dqs}
cout_rclk out_rclk vss {0.5f*dqs}
cw_rclk rclk vss {cwire*dqs}
.ends dq_clock_load
