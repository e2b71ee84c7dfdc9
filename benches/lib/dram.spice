* Bench DRAM drivers
* Bench models, not part of the IP, so they carry no rscale, cscale or cwire.

* DQ driver
* Drive data from the bench with a PWL voltage source between 0 V (low) and 1 V (high), with edges of
* about 25 ps from 20 to 80 %. The open-circuit output is v(data) * v(vddq), so it swings 0 to VDDQ at
* every corner. The source draws no current from vddq, so the DRAM never shows in the PHY's supply current.
.subckt dram_dq data pad vddq
Bdrive drive 0 v = v(data) * v(vddq)
Rsource drive pad 34
Cpad pad 0 150f
.ends dram_dq

* DQS driver
* Drive strobe the same way as data. The true output follows strobe and the complement follows 1 - strobe,
* each behind its own 34 ohm and 150 fF pad.
.subckt dram_dqs strobe t c vddq
Bdrive_t drive_t 0 v = v(strobe) * v(vddq)
Bdrive_c drive_c 0 v = (1 - v(strobe)) * v(vddq)
Rsource_t drive_t t 34
Rsource_c drive_c c 34
Cpad_t t 0 150f
Cpad_c c 0 150f
.ends dram_dqs
