* ZQ calibration replicas and comparators

.subckt zq_cal zq comp_clk swap
+ zq_pu_code[6] zq_pu_code[5] zq_pu_code[4] zq_pu_code[3] zq_pu_code[2] zq_pu_code[1] zq_pu_code[0]
+ zq_pd_code[6] zq_pd_code[5] zq_pd_code[4] zq_pd_code[3] zq_pd_code[2] zq_pd_code[1] zq_pd_code[0]
+ comp_pu comp_pd vddq vss

* PU replica into the ZQ pin, against the bench resistor outside
* The replicas stay enabled, and code 0 turns them off between calibrations.
Xpu_zq vddq zq_pu_code[6] zq_pu_code[5] zq_pu_code[4] zq_pu_code[3] zq_pu_code[2] zq_pu_code[1] zq_pu_code[0]
+ zq vddq vss pu_leg
Xcomp_pu zq comp_clk swap comp_pu vddq vss zq_comp

* PU replica at the PU code over the PD replica
Xpu_ref vddq zq_pu_code[6] zq_pu_code[5] zq_pu_code[4] zq_pu_code[3] zq_pu_code[2] zq_pu_code[1] zq_pu_code[0]
+ mid vddq vss pu_leg
Xpd_ref vddq zq_pd_code[6] zq_pd_code[5] zq_pd_code[4] zq_pd_code[3] zq_pd_code[2] zq_pd_code[1] zq_pd_code[0]
+ mid vddq vss pd_leg
Xcomp_pd mid comp_clk swap comp_pd vddq vss zq_comp

* Level wiring
* The pin net runs about 100 um from the ZQ bump to the replica, and the code, strobe and swap lines
* about 50 um from the logic.
Cw_zq zq vss {20f*cscale*wscale}
Cw_mid mid vss {2f*cscale*wscale}
Cw_comp_clk comp_clk vss {10f*cscale*wscale}
Cw_swap swap vss {10f*cscale*wscale}
Cw_comp_pu comp_pu vss {10f*cscale*wscale}
Cw_comp_pd comp_pd vss {10f*cscale*wscale}
Cw_pu_code6 zq_pu_code[6] vss {10f*cscale*wscale}
Cw_pu_code5 zq_pu_code[5] vss {10f*cscale*wscale}
Cw_pu_code4 zq_pu_code[4] vss {10f*cscale*wscale}
Cw_pu_code3 zq_pu_code[3] vss {10f*cscale*wscale}
Cw_pu_code2 zq_pu_code[2] vss {10f*cscale*wscale}
Cw_pu_code1 zq_pu_code[1] vss {10f*cscale*wscale}
Cw_pu_code0 zq_pu_code[0] vss {10f*cscale*wscale}
Cw_pd_code6 zq_pd_code[6] vss {10f*cscale*wscale}
Cw_pd_code5 zq_pd_code[5] vss {10f*cscale*wscale}
Cw_pd_code4 zq_pd_code[4] vss {10f*cscale*wscale}
Cw_pd_code3 zq_pd_code[3] vss {10f*cscale*wscale}
Cw_pd_code2 zq_pd_code[2] vss {10f*cscale*wscale}
Cw_pd_code1 zq_pd_code[1] vss {10f*cscale*wscale}
Cw_pd_code0 zq_pd_code[0] vss {10f*cscale*wscale}
.ends zq_cal
