* Bench channel models
* Written by benches/channel/fit.py, so edit the fit and run it again rather than this file.
* Insertion loss in the fit at 4 GHz, Z0 = 40 ohm: 5.000 dB for the DQ victim with its aggressors terminated, 5.000 dB for each DQS line.
* The channel is not part of the IP, so it carries no rscale, cscale or cwire.

.subckt chan_dq3 agg1_near dq_near agg2_near agg1_far dq_far agg2_far
* Near-end delay
T_agg1_near agg1_near 0 agg1_0 0 z0=40 td=370p rel=10
T_dq_near dq_near 0 dq_0 0 z0=40 td=370p rel=10
T_agg2_near agg2_near 0 agg2_0 0 z0=40 td=370p rel=10
* Section 1
Rdc_agg1_1 agg1_0 agg1_1_dc 666.67m
Rskin1_agg1_1 agg1_1_dc agg1_1_skin1 923.66m
Lskin1_agg1_1 agg1_1_dc agg1_1_skin1 980.03p
Rskin2_agg1_1 agg1_1_skin1 agg1_1_skin2 4.7995
Lskin2_agg1_1 agg1_1_skin1 agg1_1_skin2 188.61p
L_agg1_1 agg1_1_skin2 agg1_1 300.77p
C_agg1_1 agg1_1 0 113.58f
Rdiel_agg1_1 agg1_1 agg1_1_diel 153.52
Cdiel_agg1_1 agg1_1_diel 0 207.33f
Rdc_dq_1 dq_0 dq_1_dc 666.67m
Rskin1_dq_1 dq_1_dc dq_1_skin1 923.66m
Lskin1_dq_1 dq_1_dc dq_1_skin1 980.03p
Rskin2_dq_1 dq_1_skin1 dq_1_skin2 4.7995
Lskin2_dq_1 dq_1_skin1 dq_1_skin2 188.61p
L_dq_1 dq_1_skin2 dq_1 300.77p
C_dq_1 dq_1 0 103.58f
Rdiel_dq_1 dq_1 dq_1_diel 153.52
Cdiel_dq_1 dq_1_diel 0 207.33f
Rdc_agg2_1 agg2_0 agg2_1_dc 666.67m
Rskin1_agg2_1 agg2_1_dc agg2_1_skin1 923.66m
Lskin1_agg2_1 agg2_1_dc agg2_1_skin1 980.03p
Rskin2_agg2_1 agg2_1_skin1 agg2_1_skin2 4.7995
Lskin2_agg2_1 agg2_1_skin1 agg2_1_skin2 188.61p
L_agg2_1 agg2_1_skin2 agg2_1 300.77p
C_agg2_1 agg2_1 0 113.58f
Rdiel_agg2_1 agg2_1 agg2_1_diel 153.52
Cdiel_agg2_1 agg2_1_diel 0 207.33f
K_agg1_dq_1 L_agg1_1 L_dq_1 0.1
Cm_agg1_dq_1 agg1_1 dq_1 10f
K_dq_agg2_1 L_dq_1 L_agg2_1 0.1
Cm_dq_agg2_1 dq_1 agg2_1 10f
K_agg1_agg2_1 L_agg1_1 L_agg2_1 0.03
* Section 2
Rdc_agg1_2 agg1_1 agg1_2_dc 666.67m
Rskin1_agg1_2 agg1_2_dc agg1_2_skin1 1.5998
Lskin1_agg1_2 agg1_2_dc agg1_2_skin1 565.82p
Rskin2_agg1_2 agg1_2_skin1 agg1_2_skin2 8.3129
Lskin2_agg1_2 agg1_2_skin1 agg1_2_skin2 108.89p
L_agg1_2 agg1_2_skin2 agg1_2 300.77p
C_agg1_2 agg1_2 0 113.58f
Rdiel_agg1_2 agg1_2 agg1_2_diel 153.52
Cdiel_agg1_2 agg1_2_diel 0 207.33f
Rdc_dq_2 dq_1 dq_2_dc 666.67m
Rskin1_dq_2 dq_2_dc dq_2_skin1 1.5998
Lskin1_dq_2 dq_2_dc dq_2_skin1 565.82p
Rskin2_dq_2 dq_2_skin1 dq_2_skin2 8.3129
Lskin2_dq_2 dq_2_skin1 dq_2_skin2 108.89p
L_dq_2 dq_2_skin2 dq_2 300.77p
C_dq_2 dq_2 0 103.58f
Rdiel_dq_2 dq_2 dq_2_diel 153.52
Cdiel_dq_2 dq_2_diel 0 207.33f
Rdc_agg2_2 agg2_1 agg2_2_dc 666.67m
Rskin1_agg2_2 agg2_2_dc agg2_2_skin1 1.5998
Lskin1_agg2_2 agg2_2_dc agg2_2_skin1 565.82p
Rskin2_agg2_2 agg2_2_skin1 agg2_2_skin2 8.3129
Lskin2_agg2_2 agg2_2_skin1 agg2_2_skin2 108.89p
L_agg2_2 agg2_2_skin2 agg2_2 300.77p
C_agg2_2 agg2_2 0 113.58f
Rdiel_agg2_2 agg2_2 agg2_2_diel 153.52
Cdiel_agg2_2 agg2_2_diel 0 207.33f
K_agg1_dq_2 L_agg1_2 L_dq_2 0.1
Cm_agg1_dq_2 agg1_2 dq_2 10f
K_dq_agg2_2 L_dq_2 L_agg2_2 0.1
Cm_dq_agg2_2 dq_2 agg2_2 10f
K_agg1_agg2_2 L_agg1_2 L_agg2_2 0.03
* Section 3
Rdc_agg1_3 agg1_2 agg1_3_dc 666.67m
Rskin1_agg1_3 agg1_3_dc agg1_3_skin1 2.771
Lskin1_agg1_3 agg1_3_dc agg1_3_skin1 326.68p
Rskin2_agg1_3 agg1_3_skin1 agg1_3_skin2 14.398
Lskin2_agg1_3 agg1_3_skin1 agg1_3_skin2 62.869p
L_agg1_3 agg1_3_skin2 agg1_3 300.77p
C_agg1_3 agg1_3 0 113.58f
Rdiel_agg1_3 agg1_3 agg1_3_diel 153.52
Cdiel_agg1_3 agg1_3_diel 0 207.33f
Rdc_dq_3 dq_2 dq_3_dc 666.67m
Rskin1_dq_3 dq_3_dc dq_3_skin1 2.771
Lskin1_dq_3 dq_3_dc dq_3_skin1 326.68p
Rskin2_dq_3 dq_3_skin1 dq_3_skin2 14.398
Lskin2_dq_3 dq_3_skin1 dq_3_skin2 62.869p
L_dq_3 dq_3_skin2 dq_3 300.77p
C_dq_3 dq_3 0 103.58f
Rdiel_dq_3 dq_3 dq_3_diel 153.52
Cdiel_dq_3 dq_3_diel 0 207.33f
Rdc_agg2_3 agg2_2 agg2_3_dc 666.67m
Rskin1_agg2_3 agg2_3_dc agg2_3_skin1 2.771
Lskin1_agg2_3 agg2_3_dc agg2_3_skin1 326.68p
Rskin2_agg2_3 agg2_3_skin1 agg2_3_skin2 14.398
Lskin2_agg2_3 agg2_3_skin1 agg2_3_skin2 62.869p
L_agg2_3 agg2_3_skin2 agg2_3 300.77p
C_agg2_3 agg2_3 0 113.58f
Rdiel_agg2_3 agg2_3 agg2_3_diel 153.52
Cdiel_agg2_3 agg2_3_diel 0 207.33f
K_agg1_dq_3 L_agg1_3 L_dq_3 0.1
Cm_agg1_dq_3 agg1_3 dq_3 10f
K_dq_agg2_3 L_dq_3 L_agg2_3 0.1
Cm_dq_agg2_3 dq_3 agg2_3 10f
K_agg1_agg2_3 L_agg1_3 L_agg2_3 0.03
* Section 4
Rdc_agg1_4 agg1_3 agg1_4_dc 666.67m
Rskin1_agg1_4 agg1_4_dc agg1_4_skin1 923.66m
Lskin1_agg1_4 agg1_4_dc agg1_4_skin1 980.03p
Rskin2_agg1_4 agg1_4_skin1 agg1_4_skin2 4.7995
Lskin2_agg1_4 agg1_4_skin1 agg1_4_skin2 188.61p
L_agg1_4 agg1_4_skin2 agg1_4 300.77p
C_agg1_4 agg1_4 0 113.58f
Rdiel_agg1_4 agg1_4 agg1_4_diel 153.52
Cdiel_agg1_4 agg1_4_diel 0 207.33f
Rdc_dq_4 dq_3 dq_4_dc 666.67m
Rskin1_dq_4 dq_4_dc dq_4_skin1 923.66m
Lskin1_dq_4 dq_4_dc dq_4_skin1 980.03p
Rskin2_dq_4 dq_4_skin1 dq_4_skin2 4.7995
Lskin2_dq_4 dq_4_skin1 dq_4_skin2 188.61p
L_dq_4 dq_4_skin2 dq_4 300.77p
C_dq_4 dq_4 0 103.58f
Rdiel_dq_4 dq_4 dq_4_diel 153.52
Cdiel_dq_4 dq_4_diel 0 207.33f
Rdc_agg2_4 agg2_3 agg2_4_dc 666.67m
Rskin1_agg2_4 agg2_4_dc agg2_4_skin1 923.66m
Lskin1_agg2_4 agg2_4_dc agg2_4_skin1 980.03p
Rskin2_agg2_4 agg2_4_skin1 agg2_4_skin2 4.7995
Lskin2_agg2_4 agg2_4_skin1 agg2_4_skin2 188.61p
L_agg2_4 agg2_4_skin2 agg2_4 300.77p
C_agg2_4 agg2_4 0 113.58f
Rdiel_agg2_4 agg2_4 agg2_4_diel 153.52
Cdiel_agg2_4 agg2_4_diel 0 207.33f
K_agg1_dq_4 L_agg1_4 L_dq_4 0.1
Cm_agg1_dq_4 agg1_4 dq_4 10f
K_dq_agg2_4 L_dq_4 L_agg2_4 0.1
Cm_dq_agg2_4 dq_4 agg2_4 10f
K_agg1_agg2_4 L_agg1_4 L_agg2_4 0.03
* Section 5
Rdc_agg1_5 agg1_4 agg1_5_dc 666.67m
Rskin1_agg1_5 agg1_5_dc agg1_5_skin1 1.5998
Lskin1_agg1_5 agg1_5_dc agg1_5_skin1 565.82p
Rskin2_agg1_5 agg1_5_skin1 agg1_5_skin2 8.3129
Lskin2_agg1_5 agg1_5_skin1 agg1_5_skin2 108.89p
L_agg1_5 agg1_5_skin2 agg1_5 300.77p
C_agg1_5 agg1_5 0 113.58f
Rdiel_agg1_5 agg1_5 agg1_5_diel 153.52
Cdiel_agg1_5 agg1_5_diel 0 207.33f
Rdc_dq_5 dq_4 dq_5_dc 666.67m
Rskin1_dq_5 dq_5_dc dq_5_skin1 1.5998
Lskin1_dq_5 dq_5_dc dq_5_skin1 565.82p
Rskin2_dq_5 dq_5_skin1 dq_5_skin2 8.3129
Lskin2_dq_5 dq_5_skin1 dq_5_skin2 108.89p
L_dq_5 dq_5_skin2 dq_5 300.77p
C_dq_5 dq_5 0 103.58f
Rdiel_dq_5 dq_5 dq_5_diel 153.52
Cdiel_dq_5 dq_5_diel 0 207.33f
Rdc_agg2_5 agg2_4 agg2_5_dc 666.67m
Rskin1_agg2_5 agg2_5_dc agg2_5_skin1 1.5998
Lskin1_agg2_5 agg2_5_dc agg2_5_skin1 565.82p
Rskin2_agg2_5 agg2_5_skin1 agg2_5_skin2 8.3129
Lskin2_agg2_5 agg2_5_skin1 agg2_5_skin2 108.89p
L_agg2_5 agg2_5_skin2 agg2_5 300.77p
C_agg2_5 agg2_5 0 113.58f
Rdiel_agg2_5 agg2_5 agg2_5_diel 153.52
Cdiel_agg2_5 agg2_5_diel 0 207.33f
K_agg1_dq_5 L_agg1_5 L_dq_5 0.1
Cm_agg1_dq_5 agg1_5 dq_5 10f
K_dq_agg2_5 L_dq_5 L_agg2_5 0.1
Cm_dq_agg2_5 dq_5 agg2_5 10f
K_agg1_agg2_5 L_agg1_5 L_agg2_5 0.03
* Section 6
Rdc_agg1_6 agg1_5 agg1_6_dc 666.67m
Rskin1_agg1_6 agg1_6_dc agg1_6_skin1 2.771
Lskin1_agg1_6 agg1_6_dc agg1_6_skin1 326.68p
Rskin2_agg1_6 agg1_6_skin1 agg1_6_skin2 14.398
Lskin2_agg1_6 agg1_6_skin1 agg1_6_skin2 62.869p
L_agg1_6 agg1_6_skin2 agg1_6 300.77p
C_agg1_6 agg1_6 0 113.58f
Rdiel_agg1_6 agg1_6 agg1_6_diel 153.52
Cdiel_agg1_6 agg1_6_diel 0 207.33f
Rdc_dq_6 dq_5 dq_6_dc 666.67m
Rskin1_dq_6 dq_6_dc dq_6_skin1 2.771
Lskin1_dq_6 dq_6_dc dq_6_skin1 326.68p
Rskin2_dq_6 dq_6_skin1 dq_6_skin2 14.398
Lskin2_dq_6 dq_6_skin1 dq_6_skin2 62.869p
L_dq_6 dq_6_skin2 dq_6 300.77p
C_dq_6 dq_6 0 103.58f
Rdiel_dq_6 dq_6 dq_6_diel 153.52
Cdiel_dq_6 dq_6_diel 0 207.33f
Rdc_agg2_6 agg2_5 agg2_6_dc 666.67m
Rskin1_agg2_6 agg2_6_dc agg2_6_skin1 2.771
Lskin1_agg2_6 agg2_6_dc agg2_6_skin1 326.68p
Rskin2_agg2_6 agg2_6_skin1 agg2_6_skin2 14.398
Lskin2_agg2_6 agg2_6_skin1 agg2_6_skin2 62.869p
L_agg2_6 agg2_6_skin2 agg2_6 300.77p
C_agg2_6 agg2_6 0 113.58f
Rdiel_agg2_6 agg2_6 agg2_6_diel 153.52
Cdiel_agg2_6 agg2_6_diel 0 207.33f
K_agg1_dq_6 L_agg1_6 L_dq_6 0.1
Cm_agg1_dq_6 agg1_6 dq_6 10f
K_dq_agg2_6 L_dq_6 L_agg2_6 0.1
Cm_dq_agg2_6 dq_6 agg2_6 10f
K_agg1_agg2_6 L_agg1_6 L_agg2_6 0.03
* Far-end delay
T_agg1_far agg1_6 0 agg1_far 0 z0=40 td=370p rel=10
T_dq_far dq_6 0 dq_far 0 z0=40 td=370p rel=10
T_agg2_far agg2_6 0 agg2_far 0 z0=40 td=370p rel=10
.ends chan_dq3

* The DQS lines are drawn uncoupled, with their own loss scale
.subckt chan_dqs t_near c_near t_far c_far
* Near-end delay
T_t_near t_near 0 t_0 0 z0=40 td=370p rel=10
T_c_near c_near 0 c_0 0 z0=40 td=370p rel=10
* Section 1
Rdc_t_1 t_0 t_1_dc 666.67m
Rskin1_t_1 t_1_dc t_1_skin1 930.48m
Lskin1_t_1 t_1_dc t_1_skin1 987.27p
Rskin2_t_1 t_1_skin1 t_1_skin2 4.8349
Lskin2_t_1 t_1_skin1 t_1_skin2 190p
L_t_1 t_1_skin2 t_1 300.04p
C_t_1 t_1 0 122.64f
Rdiel_t_1 t_1 t_1_diel 152.4
Cdiel_t_1 t_1_diel 0 208.87f
Rdc_c_1 c_0 c_1_dc 666.67m
Rskin1_c_1 c_1_dc c_1_skin1 930.48m
Lskin1_c_1 c_1_dc c_1_skin1 987.27p
Rskin2_c_1 c_1_skin1 c_1_skin2 4.8349
Lskin2_c_1 c_1_skin1 c_1_skin2 190p
L_c_1 c_1_skin2 c_1 300.04p
C_c_1 c_1 0 122.64f
Rdiel_c_1 c_1 c_1_diel 152.4
Cdiel_c_1 c_1_diel 0 208.87f
* Section 2
Rdc_t_2 t_1 t_2_dc 666.67m
Rskin1_t_2 t_2_dc t_2_skin1 1.6116
Lskin1_t_2 t_2_dc t_2_skin1 570p
Rskin2_t_2 t_2_skin1 t_2_skin2 8.3743
Lskin2_t_2 t_2_skin1 t_2_skin2 109.7p
L_t_2 t_2_skin2 t_2 300.04p
C_t_2 t_2 0 122.64f
Rdiel_t_2 t_2 t_2_diel 152.4
Cdiel_t_2 t_2_diel 0 208.87f
Rdc_c_2 c_1 c_2_dc 666.67m
Rskin1_c_2 c_2_dc c_2_skin1 1.6116
Lskin1_c_2 c_2_dc c_2_skin1 570p
Rskin2_c_2 c_2_skin1 c_2_skin2 8.3743
Lskin2_c_2 c_2_skin1 c_2_skin2 109.7p
L_c_2 c_2_skin2 c_2 300.04p
C_c_2 c_2 0 122.64f
Rdiel_c_2 c_2 c_2_diel 152.4
Cdiel_c_2 c_2_diel 0 208.87f
* Section 3
Rdc_t_3 t_2 t_3_dc 666.67m
Rskin1_t_3 t_3_dc t_3_skin1 2.7914
Lskin1_t_3 t_3_dc t_3_skin1 329.09p
Rskin2_t_3 t_3_skin1 t_3_skin2 14.505
Lskin2_t_3 t_3_skin1 t_3_skin2 63.333p
L_t_3 t_3_skin2 t_3 300.04p
C_t_3 t_3 0 122.64f
Rdiel_t_3 t_3 t_3_diel 152.4
Cdiel_t_3 t_3_diel 0 208.87f
Rdc_c_3 c_2 c_3_dc 666.67m
Rskin1_c_3 c_3_dc c_3_skin1 2.7914
Lskin1_c_3 c_3_dc c_3_skin1 329.09p
Rskin2_c_3 c_3_skin1 c_3_skin2 14.505
Lskin2_c_3 c_3_skin1 c_3_skin2 63.333p
L_c_3 c_3_skin2 c_3 300.04p
C_c_3 c_3 0 122.64f
Rdiel_c_3 c_3 c_3_diel 152.4
Cdiel_c_3 c_3_diel 0 208.87f
* Section 4
Rdc_t_4 t_3 t_4_dc 666.67m
Rskin1_t_4 t_4_dc t_4_skin1 930.48m
Lskin1_t_4 t_4_dc t_4_skin1 987.27p
Rskin2_t_4 t_4_skin1 t_4_skin2 4.8349
Lskin2_t_4 t_4_skin1 t_4_skin2 190p
L_t_4 t_4_skin2 t_4 300.04p
C_t_4 t_4 0 122.64f
Rdiel_t_4 t_4 t_4_diel 152.4
Cdiel_t_4 t_4_diel 0 208.87f
Rdc_c_4 c_3 c_4_dc 666.67m
Rskin1_c_4 c_4_dc c_4_skin1 930.48m
Lskin1_c_4 c_4_dc c_4_skin1 987.27p
Rskin2_c_4 c_4_skin1 c_4_skin2 4.8349
Lskin2_c_4 c_4_skin1 c_4_skin2 190p
L_c_4 c_4_skin2 c_4 300.04p
C_c_4 c_4 0 122.64f
Rdiel_c_4 c_4 c_4_diel 152.4
Cdiel_c_4 c_4_diel 0 208.87f
* Section 5
Rdc_t_5 t_4 t_5_dc 666.67m
Rskin1_t_5 t_5_dc t_5_skin1 1.6116
Lskin1_t_5 t_5_dc t_5_skin1 570p
Rskin2_t_5 t_5_skin1 t_5_skin2 8.3743
Lskin2_t_5 t_5_skin1 t_5_skin2 109.7p
L_t_5 t_5_skin2 t_5 300.04p
C_t_5 t_5 0 122.64f
Rdiel_t_5 t_5 t_5_diel 152.4
Cdiel_t_5 t_5_diel 0 208.87f
Rdc_c_5 c_4 c_5_dc 666.67m
Rskin1_c_5 c_5_dc c_5_skin1 1.6116
Lskin1_c_5 c_5_dc c_5_skin1 570p
Rskin2_c_5 c_5_skin1 c_5_skin2 8.3743
Lskin2_c_5 c_5_skin1 c_5_skin2 109.7p
L_c_5 c_5_skin2 c_5 300.04p
C_c_5 c_5 0 122.64f
Rdiel_c_5 c_5 c_5_diel 152.4
Cdiel_c_5 c_5_diel 0 208.87f
* Section 6
Rdc_t_6 t_5 t_6_dc 666.67m
Rskin1_t_6 t_6_dc t_6_skin1 2.7914
Lskin1_t_6 t_6_dc t_6_skin1 329.09p
Rskin2_t_6 t_6_skin1 t_6_skin2 14.505
Lskin2_t_6 t_6_skin1 t_6_skin2 63.333p
L_t_6 t_6_skin2 t_6 300.04p
C_t_6 t_6 0 122.64f
Rdiel_t_6 t_6 t_6_diel 152.4
Cdiel_t_6 t_6_diel 0 208.87f
Rdc_c_6 c_5 c_6_dc 666.67m
Rskin1_c_6 c_6_dc c_6_skin1 2.7914
Lskin1_c_6 c_6_dc c_6_skin1 329.09p
Rskin2_c_6 c_6_skin1 c_6_skin2 14.505
Lskin2_c_6 c_6_skin1 c_6_skin2 63.333p
L_c_6 c_6_skin2 c_6 300.04p
C_c_6 c_6 0 122.64f
Rdiel_c_6 c_6 c_6_diel 152.4
Cdiel_c_6 c_6_diel 0 208.87f
* Far-end delay
T_t_far t_6 0 t_far 0 z0=40 td=370p rel=10
T_c_far c_6 0 c_far 0 z0=40 td=370p rel=10
.ends chan_dqs
