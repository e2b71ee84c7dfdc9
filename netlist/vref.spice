* Byte Vref with its eight preamp loads

.subckt vref code[5] code[4] code[3] code[2] code[1] code[0] vref load_in vdd vddq vdd_load vss

* ladder DAC and buffer
xdac code[5] code[4] code[3] code[2] code[1] code[0] vdac vddq vss vref_dac
xbuf vdac vref vdd vss vref_buf

* the other seven DQs' preamps, on their own supply so that their current stays out of this DQ's energy
xload1 load_in vref load_outp1 load_outm1 vdd_load vss rx_preamp
xload2 load_in vref load_outp2 load_outm2 vdd_load vss rx_preamp
xload3 load_in vref load_outp3 load_outm3 vdd_load vss rx_preamp
xload4 load_in vref load_outp4 load_outm4 vdd_load vss rx_preamp
xload5 load_in vref load_outp5 load_outm5 vdd_load vss rx_preamp
xload6 load_in vref load_outp6 load_outm6 vdd_load vss rx_preamp
xload7 load_in vref load_outp7 load_outm7 vdd_load vss rx_preamp

* Vref route across the byte (about 100 um)
cw_vref vref vss {20f*cscale*wscale}
cw_vdac vdac vss {1f*cscale*wscale}
.ends vref
