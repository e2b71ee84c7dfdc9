* DQ transmit slice

.subckt dq_tx d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] ck4_t ck4_c ck2 ck1 drv_en odt_en
+ pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+ pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ pad vdd vddq vss

* serialiser
Xser d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] ck4_t ck4_c ck2 ck1 dout vdd vss ser_8to1

* pre-drivers and legs
Xdriver dout drv_en odt_en
+ pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+ pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ pad vdd vddq vss dq_driver

* serialiser to pre-driver route
Cw_dout dout vss {2f*cscale*wscale}
.ends dq_tx
