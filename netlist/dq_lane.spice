* One DQ with its pad

.subckt dq_lane pad vref clk_even clk_odd rclk
+ trim_even_sign trim_even_mag[3] trim_even_mag[2] trim_even_mag[1] trim_even_mag[0] trim_odd_sign trim_odd_mag[3] trim_odd_mag[2] trim_odd_mag[1] trim_odd_mag[0]
+ q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0]
+ d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] ck4_t ck4_c ck2 ck1 drv_en odt_en
+ pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+ pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ vdd_rx vdd_tx vddq vss

* pad capacitance
cpad pad vss {200f*cscale}

* transmit side, whose pull-up legs are the ODT on reads
xtx d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] ck4_t ck4_c ck2 ck1 drv_en odt_en
+ pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+ pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ pad vdd_tx vddq vss dq_tx

* receive side
xrx pad vref clk_even clk_odd rclk
+ trim_even_sign trim_even_mag[3] trim_even_mag[2] trim_even_mag[1] trim_even_mag[0] trim_odd_sign trim_odd_mag[3] trim_odd_mag[2] trim_odd_mag[1] trim_odd_mag[0]
+ q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] vdd_rx vss dq_rx
.ends dq_lane
