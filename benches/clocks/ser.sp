bocca-dq transmit clock generator and serialiser testbench
.options klu

* Supplies, ramped from 0 V
* The kit flops' latches in ser_8to1 leave no operating point at ss and 0 C, so the run starts with
* every node at 0 V (uic) and the supplies and the asserted reset ramp up over the first 0.5 ns.
Vclk vdd_clk 0 PWL(0 0 500p {vdd})
Vser vdd_ser 0 PWL(0 0 500p {vdd})
Vbench vdd_bench 0 PWL(0 0 500p {vdd})

* PLL clock, 4 GHz with 20 ps edges behind 50 ohm
Vpll_t pll_t 0 PULSE(0 {vdd} 0 20p 20p 105p 250p)
Vpll_c pll_c 0 PULSE({vdd} 0 0 20p 20p 105p 250p)
Rpll_t pll_t ck_t 50
Rpll_c pll_c ck_c 50

* PHY reset, released 37 ps after a ck_t edge 0.5 ns after the ramp, then again 161 ps after
* an edge one 4 GHz cycle further on in the divide-by-4 sequence
Vrst rst_src 0 PWL(0 0 500p {vdd} 1037p {vdd} 1057p 0 6900p 0 6920p {vdd} 7411p {vdd} 7431p 0)
Rrst rst_src rst 1k

* Words from the logic, PRBS7 with d[0] first
Vword0 word0 0 PWL( 0 0 4225p 0 4245p {vdd} 5225p {vdd} 5245p 0 6225p 0 6245p {vdd} 7225p {vdd}
+ 7245p 0 10225p 0 10245p {vdd} 14225p {vdd} 14245p 0 16225p 0 16245p {vdd} 17225p {vdd} 17245p 0)
Vword1 word1 0 PWL( 0 0 4225p 0 4245p {vdd} 5225p {vdd} 5245p 0 6225p 0 6245p {vdd} 8225p {vdd}
+ 8245p 0 10225p 0 10245p {vdd} 13225p {vdd} 13245p 0 14225p 0 14245p {vdd} 15225p {vdd} 15245p 0
+ 16225p 0 16245p {vdd} 17225p {vdd} 17245p 0)
Vword2 word2 0 PWL( 0 0 3225p 0 3245p {vdd} 8225p {vdd} 8245p 0 9225p 0 9245p {vdd} 10225p {vdd}
+ 10245p 0 14225p 0 14245p {vdd} 17225p {vdd} 17245p 0)
Vword3 word3 0 PWL( 0 0 4225p 0 4245p {vdd} 5225p {vdd} 5245p 0 7225p 0 7245p {vdd} 8225p {vdd}
+ 8245p 0 10225p 0 10245p {vdd} 12225p {vdd} 12245p 0 13225p 0 13245p {vdd} 15225p {vdd} 15245p 0
+ 16225p 0 16245p {vdd} 17225p {vdd} 17245p 0)
Vword4 word4 0 PWL( 0 0 2225p 0 2245p {vdd} 4225p {vdd} 4245p 0 5225p 0 5245p {vdd} 9225p {vdd}
+ 9245p 0 10225p 0 10245p {vdd} 12225p {vdd} 12245p 0 15225p 0 15245p {vdd} 17225p {vdd} 17245p 0)
Vword5 word5 0 PWL( 0 0 2225p 0 2245p {vdd} 3225p {vdd} 3245p 0 5225p 0 5245p {vdd} 6225p {vdd}
+ 6245p 0 7225p 0 7245p {vdd} 10225p {vdd} 10245p 0 11225p 0 11245p {vdd} 14225p {vdd} 14245p 0
+ 16225p 0 16245p {vdd})
Vword6 word6 0 PWL( 0 0 500p {vdd} 2225p {vdd} 2245p 0 4225p 0 4245p {vdd} 5225p {vdd} 5245p 0
+ 6225p 0 6245p {vdd} 7225p {vdd} 7245p 0 8225p 0 8245p {vdd} 9225p {vdd} 9245p 0 10225p 0
+ 10245p {vdd} 17225p {vdd} 17245p 0)
Vword7 word7 0 PWL( 0 0 7225p 0 7245p {vdd} 8225p {vdd} 8245p 0 13225p 0 13245p {vdd} 15225p {vdd}
+ 15245p 0)
Rword0 word0 dw0 200
Rword1 word1 dw1 200
Rword2 word2 dw2 200
Rword3 word3 dw3 200
Rword4 word4 dw4 200
Rword5 word5 dw5 200
Rword6 word6 dw6 200
Rword7 word7 dw7 200

* Launch flops on the rising edge of ck1, as the logic launches the words
* They are held in the PHY reset as the logic is, so that ck1 rising with the supply launches no word.
Ack1 [ck1 rst] [ck1_digital rst_digital] launch_in
Awords [dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] [word_in7 word_in6 word_in5 word_in4 word_in3 word_in2 word_in1 word_in0] launch_in
Alaunch7 word_in7 ck1_digital null rst_digital word_out7 null launch_flop
Alaunch6 word_in6 ck1_digital null rst_digital word_out6 null launch_flop
Alaunch5 word_in5 ck1_digital null rst_digital word_out5 null launch_flop
Alaunch4 word_in4 ck1_digital null rst_digital word_out4 null launch_flop
Alaunch3 word_in3 ck1_digital null rst_digital word_out3 null launch_flop
Alaunch2 word_in2 ck1_digital null rst_digital word_out2 null launch_flop
Alaunch1 word_in1 ck1_digital null rst_digital word_out1 null launch_flop
Alaunch0 word_in0 ck1_digital null rst_digital word_out0 null launch_flop
Adrive [word_out7 word_out6 word_out5 word_out4 word_out3 word_out2 word_out1 word_out0] [q7 q6 q5 q4 q3 q2 q1 q0] launch_out
Rlaunch7 q7 d7 200
Rlaunch6 q6 d6 200
Rlaunch5 q5 d5 200
Rlaunch4 q4 d4 200
Rlaunch3 q3 d3 200
Rlaunch2 q2 d2 200
Rlaunch1 q1 d1 200
Rlaunch0 q0 d0 200
.model launch_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model launch_flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model launch_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* Devices under test
xclkgen ck_t ck_c rst ck4_t ck4_c ck2 ck1 vdd_clk 0 tx_clkgen
xser d7 d6 d5 d4 d3 d2 d1 d0 ck4_t ck4_c ck2 ck1 dout vdd_ser 0 ser_8to1

* Other 15 serialisers, 120 fF spine per clock, logic clock tree on ck1
* A serialiser's ck1 pin measures 1.7 to 1.9 fF on its lean flops, so each other one counts 2 fF there
Cother_ck4_t ck4_t 0 {(120f*wscale + 15*3f)*cscale}
Cother_ck4_c ck4_c 0 {(120f*wscale + 15*2f)*cscale}
Cother_ck2 ck2 0 {(120f*wscale + 15*1.5f)*cscale}
Cother_ck1 ck1 0 {(120f*wscale + 15*2f + 10f)*cscale}

* Pre-driver input
Cpredrv dout 0 {2f*cscale*wscale}

* Clock pins of a spare serialiser, each driven on its own
Vprobe4t p4t_src 0 PULSE(0 {vdd} 100p 20p 20p 480p 1000p)
Vprobe4c p4c_src 0 PULSE(0 {vdd} 350p 20p 20p 480p 1000p)
Vprobe2 p2_src 0 PULSE(0 {vdd} 600p 20p 20p 230p 1000p)
Vprobe1 p1_src 0 PULSE(0 {vdd} 850p 20p 20p 80p 1000p)
Rprobe4t p4t_src p4t 50
Rprobe4c p4c_src p4c 50
Rprobe2 p2_src p2 50
Rprobe1 p1_src p1 50
xprobe 0 0 0 0 0 0 0 0 p4t p4c p2 p1 probe_out vdd_bench 0 ser_8to1
Cprobe probe_out 0 {2f*cscale}

.control
save v(ck_t) v(ck4_t) v(ck4_c) v(ck2) v(ck1) v(dout) v(vdd_bench) i(vclk) i(vser) i(vpll_t) i(vpll_c)
+ i(vprobe4t) i(vprobe4c) i(vprobe2) i(vprobe1)
tran 1p 13.8n 0 2p uic
wrdata waves.txt v(ck_t) v(ck4_t) v(ck4_c) v(ck2) v(ck1) v(dout)

* Pin capacitance from the charge of one rising edge
meas tran vsupply avg v(vdd_bench) from=2n to=3n
meas tran q_ck_t integ i(vpll_t) from=3000p to=3120p
meas tran q_ck_c integ i(vpll_c) from=3125p to=3245p
let cin_ck_t_ff = -1e15*q_ck_t/vsupply
let cin_ck_c_ff = -1e15*q_ck_c/vsupply
meas tran q_ser_ck4_t integ i(vprobe4t) from=3100p to=3220p
meas tran q_ser_ck4_c integ i(vprobe4c) from=3350p to=3470p
meas tran q_ser_ck2 integ i(vprobe2) from=3600p to=3720p
meas tran q_ser_ck1 integ i(vprobe1) from=3850p to=3930p
let cin_ser_ck4_t_ff = -1e15*q_ser_ck4_t/vsupply
let cin_ser_ck4_c_ff = -1e15*q_ser_ck4_c/vsupply
let cin_ser_ck2_ff = -1e15*q_ser_ck2/vsupply
let cin_ser_ck1_ff = -1e15*q_ser_ck1/vsupply

* Supply current over whole words after the first release
meas tran i_clk avg i(vclk) from=2.5n to=6.5n
meas tran i_ser avg i(vser) from=2.5n to=6.5n
let idd_tx_clkgen_ua = -1e6*i_clk
let idd_ser_8to1_ua = -1e6*i_ser
echo "cin_ck_t_ff = $&cin_ck_t_ff"
echo "cin_ck_c_ff = $&cin_ck_c_ff"
echo "cin_ser_ck4_t_ff = $&cin_ser_ck4_t_ff"
echo "cin_ser_ck4_c_ff = $&cin_ser_ck4_c_ff"
echo "cin_ser_ck2_ff = $&cin_ser_ck2_ff"
echo "cin_ser_ck1_ff = $&cin_ser_ck1_ff"
echo "idd_tx_clkgen_ua = $&idd_tx_clkgen_ua"
echo "idd_ser_8to1_ua = $&idd_ser_8to1_ua"

* Resample on a 1 ps grid for the bit check
linearize v(dout) v(ck1) v(vdd_bench)
let vh = 0.5*vecmax(v(vdd_bench))
let vdout = v(dout)

* Expected line bits, word m on bits 8m to 8m+7
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0

* Check three words after each reset release
let errors_total = 0
let phase = 1
while phase <= 2
  if phase = 1
    let window = 1.8e-9
  else
    let window = 8.3e-9
  end

  * Launch edge and the bit grid at dout
  meas tran t_launch when v(ck1)=$&vh rise=1 td=$&window
  let after = t_launch + 0.5e-9
  meas tran t_cross when v(dout)=$&vh cross=1 td=$&after
  let grid = t_cross - 125e-12*floor((t_cross - t_launch)/125e-12) - 125e-12

  * Sample 36 bit centres
  let got = vector(36)
  let n = 0
  while n < 36
    let index = floor((grid + 62.5e-12 + n*125e-12)/1e-12 + 0.5)
    if vdout[index] > vh
      let got[n] = 1
    else
      let got[n] = 0
    end
    let n = n + 1
  end

  * Find the bit that holds d[0] of the word launched at t_launch
  let word = floor((t_launch - 1225e-12)/1e-9)
  let best = 1000
  let best_start = 0
  let start = 0
  while start <= 12
    let wrong = 0
    let w = 0
    while w < 3
      let j = 0
      while j < 8
        let k_got = start + 8*w + j
        let k_sent = 8*(word + w) + j
        if abs(got[k_got] - bits[k_sent]) > 0.5
          let wrong = wrong + 1
        end
        let j = j + 1
      end
      let w = w + 1
    end
    if wrong < best
      let best = wrong
      let best_start = start
    end
    let start = start + 1
  end

  * Report the phase
  let latency = 1e12*(grid + best_start*125e-12 - t_launch)
  if phase = 1
    let tx_errors_first = best
    let tx_latency_first_ps = latency
  else
    let tx_errors_second = best
    let tx_latency_second_ps = latency
  end
  let errors_total = errors_total + best
  let phase = phase + 1
end

let tx_word_errors = errors_total
let tx_bits = 48
let tx_alignment_shift_ps = tx_latency_second_ps - tx_latency_first_ps
echo "tx_word_errors = $&tx_word_errors"
echo "tx_bits = $&tx_bits"
echo "tx_errors_first = $&tx_errors_first"
echo "tx_errors_second = $&tx_errors_second"
echo "tx_latency_first_ps = $&tx_latency_first_ps"
echo "tx_latency_second_ps = $&tx_latency_second_ps"
echo "tx_alignment_shift_ps = $&tx_alignment_shift_ps"
.endc
.end
