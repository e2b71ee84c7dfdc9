* DQ receiver

.subckt dq_rx pad vref clk_even clk_odd rclk
+ trim_even_sign trim_even_mag[3] trim_even_mag[2] trim_even_mag[1] trim_even_mag[0]
+ trim_odd_sign trim_odd_mag[3] trim_odd_mag[2] trim_odd_mag[1] trim_odd_mag[0]
+ q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] vdd vss

* preamp against the byte's Vref
xpreamp pad vref outp outm vdd vss rx_preamp

* even and odd slicers
xeven outp outm clk_even trim_even_sign trim_even_mag[3] trim_even_mag[2] trim_even_mag[1] trim_even_mag[0]
+ d_even db_even vdd vss sa_slicer
xodd outp outm clk_odd trim_odd_sign trim_odd_mag[3] trim_odd_mag[2] trim_odd_mag[1] trim_odd_mag[0]
+ d_odd db_odd vdd vss sa_slicer

* deserialiser
xdeser d_even d_odd clk_even clk_odd rclk q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] vdd vss deser_1to8

* route estimates between the leaves (pad to preamp 5 um, preamp to slicers 10 um, slicers to deser 10 um)
cw_pad pad vss {1f*cscale*wscale}
cw_outp outp vss {2f*cscale*wscale}
cw_outm outm vss {2f*cscale*wscale}
cw_even d_even vss {2f*cscale*wscale}
cw_odd d_odd vss {2f*cscale*wscale}
.ends dq_rx
