* DQ driver and ODT

.subckt dq_driver dout drv_en odt_en
+ pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+ pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ pad vdd vddq vss

* pre-drivers
Xpredrv dout drv_en odt_en pu_on_a pu_on_b pd_on vdd vss tx_predrv

* Pull-up legs, the six of pu_on_a also serve as ODT
* Parallel legs are merged on the device lines inside the leaf (legs=N), because an m on the X line
* does not multiply the devices of an OSDI model.
Xpu_odt pu_on_a pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pad vddq vss pu_leg legs=6
Xpu7 pu_on_b pu_code[6] pu_code[5] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pad vddq vss pu_leg legs=1

* Pull-down legs
Xpd pd_on pd_code[6] pd_code[5] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pad vddq vss pd_leg legs=7

* Level wiring
* The leg enables run across all 14 legs and the pad net joins their outputs to the bump.
Cw_pu_on_a pu_on_a vss {6f*cscale*wscale}
Cw_pu_on_b pu_on_b vss {2f*cscale*wscale}
Cw_pd_on pd_on vss {6f*cscale*wscale}
Cw_pad pad vss {10f*cscale*wscale}
.ends dq_driver
