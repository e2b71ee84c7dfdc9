* DQ transmit slice

.subckt dq_tx d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] ck4_t ck4_c ck2 ck1 drv_en odt_en
+ pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+ pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ pad vdd vddq vss

* Serialiser and pre-drivers
Xser d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] ck4_t ck4_c ck2 ck1 dout vdd vss ser_8to1
Xpredrv dout drv_en odt_en pu_on_a pu_on_b pd_on vdd vss tx_predrv

* Pull-up legs, 1 to 6 also serve as ODT
Xpu1 pu_on_a pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pad vddq vss pu_leg
Xpu2 pu_on_a pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pad vddq vss pu_leg
Xpu3 pu_on_a pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pad vddq vss pu_leg
Xpu4 pu_on_a pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pad vddq vss pu_leg
Xpu5 pu_on_a pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pad vddq vss pu_leg
Xpu6 pu_on_a pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pad vddq vss pu_leg
Xpu7 pu_on_b pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pad vddq vss pu_leg

* Pull-down legs
Xpd1 pd_on pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pad vddq vss pd_leg
Xpd2 pd_on pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pad vddq vss pd_leg
Xpd3 pd_on pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pad vddq vss pd_leg
Xpd4 pd_on pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pad vddq vss pd_leg
Xpd5 pd_on pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pad vddq vss pd_leg
Xpd6 pd_on pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pad vddq vss pd_leg
Xpd7 pd_on pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pad vddq vss pd_leg

* Level wiring
* The leg enables run across all 14 legs and the pad net joins their outputs to the bump.
Cw_dout dout vss {2f*cscale}
Cw_pu_on_a pu_on_a vss {6f*cscale}
Cw_pu_on_b pu_on_b vss {2f*cscale}
Cw_pd_on pd_on vss {6f*cscale}
Cw_pad pad vss {10f*cscale}
.ends dq_tx
