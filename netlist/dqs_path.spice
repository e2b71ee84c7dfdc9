* DQS path of one byte

.subckt dqs_path dqs_t dqs_c odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+ coarse[1] coarse[0] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] rst clk_even clk_odd rclk vdd vddq vdd_load vss

* pads and ODT, six legs per pad as on DQ
cpad_t dqs_t vss {200f*cscale}
cpad_c dqs_c vss {200f*cscale}
xodt_t1 odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_t vddq vss pu_leg
xodt_t2 odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_t vddq vss pu_leg
xodt_t3 odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_t vddq vss pu_leg
xodt_t4 odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_t vddq vss pu_leg
xodt_t5 odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_t vddq vss pu_leg
xodt_t6 odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_t vddq vss pu_leg
xodt_c1 odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_c vddq vss pu_leg
xodt_c2 odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_c vddq vss pu_leg
xodt_c3 odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_c vddq vss pu_leg
xodt_c4 odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_c vddq vss pu_leg
xodt_c5 odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_c vddq vss pu_leg
xodt_c6 odt_on pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] dqs_c vddq vss pu_leg

* receiver and the two matched delays
xrx dqs_t dqs_c clk_t clk_c vdd vss dqs_rx
xdelay_t clk_t coarse[1] coarse[0] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] clk_even vdd vss dqs_delay
xdelay_c clk_c coarse[1] coarse[0] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] clk_odd vdd vss dqs_delay

* word clock of the byte
xdiv clk_even rst rclk vdd vss rx_clkdiv

* distribution across the byte
cw_even clk_even vss {60f*cscale}
cw_odd clk_odd vss {60f*cscale}
cw_rclk rclk vss {60f*cscale}
cw_clk_t clk_t vss {2f*cscale}
cw_clk_c clk_c vss {2f*cscale}

* clock loads of the other seven DQs
* One DQ's slicers and deserialiser are real, with static data on vdd_load. The other six are their clock pin
* capacitance (slicer clk 4.1 fF, deserialiser clock pins 2 fF), because six more real loads would
* more than double the lane's run time.
cload_even clk_even vss {6*6.1f}
cload_odd clk_odd vss {6*6.1f}
cload_rclk rclk vss {6*2f}
xload_even1 vdd_load vss clk_even vss vss vss vss vss load_de1 load_deb1 vdd_load vss sa_slicer
xload_odd1 vdd_load vss clk_odd vss vss vss vss vss load_do1 load_dob1 vdd_load vss sa_slicer
xload_deser1 load_de1 load_do1 clk_even clk_odd rclk load_q1_7 load_q1_6 load_q1_5 load_q1_4 load_q1_3 load_q1_2 load_q1_1 load_q1_0 vdd_load vss deser_1to8
.ends dqs_path
