* DQS path of one byte

.subckt dqs_path dqs_t dqs_c odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+ coarse[1] coarse[0] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] rst clk_even clk_odd rclk vdd vddq vss

* pads and ODT, six legs per pad as on DQ
cpad_t dqs_t vss {200f*cscale}
cpad_c dqs_c vss {200f*cscale}
xodt_t odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_t vddq vss pu_leg legs=6
xodt_c odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_c vddq vss pu_leg legs=6

* receiver, the shared fine-code decoder and the two matched delays
xrx dqs_t dqs_c clk_t clk_c vdd vss dqs_rx
xdecode fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ seg[7] seg[6] seg[5] seg[4] seg[3] seg[2] seg[1] therm[15] therm[14] therm[13] therm[12] therm[11] therm[10] therm[9] therm[8] therm[7] therm[6] therm[5] therm[4] therm[3] therm[2] therm[1] vdd vss dqs_decode
xdelay_t clk_t coarse[1] coarse[0]
+ seg[7] seg[6] seg[5] seg[4] seg[3] seg[2] seg[1] therm[15] therm[14] therm[13] therm[12] therm[11] therm[10] therm[9] therm[8] therm[7] therm[6] therm[5] therm[4] therm[3] therm[2] therm[1] clk_even vdd vss dqs_delay
xdelay_c clk_c coarse[1] coarse[0]
+ seg[7] seg[6] seg[5] seg[4] seg[3] seg[2] seg[1] therm[15] therm[14] therm[13] therm[12] therm[11] therm[10] therm[9] therm[8] therm[7] therm[6] therm[5] therm[4] therm[3] therm[2] therm[1] clk_odd vdd vss dqs_delay

* word clock of the byte
xdiv clk_even rst rclk vdd vss rx_clkdiv

* distribution across the byte
cw_even clk_even vss {60f*cscale*wscale}
cw_odd clk_odd vss {60f*cscale*wscale}
cw_rclk rclk vss {60f*cscale*wscale}
cw_clk_t clk_t vss {2f*cscale*wscale}
cw_clk_c clk_c vss {2f*cscale*wscale}

* clock loads of the other seven DQs, as one stand-in multiplied by seven
* The clock_load bench holds this stand-in to seven real DQs within 1 ps at every corner.
xload clk_even clk_odd rclk vdd vss dq_clock_load dqs=7
.ends dqs_path
