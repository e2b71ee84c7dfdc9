bocca-dq receive clock divider and deserialiser testbench
.options klu

* Supplies
Vdiv vdd_div 0 {vdd}
Vdes vdd_des 0 {vdd}
Vbench vdd_bench 0 {vdd}

* Delayed DQS phases, 4 GHz with 20 ps edges behind 50 ohm, one source per pin
Veven_div even_div_src 0 PULSE(0 {vdd} 0 20p 20p 105p 250p)
Veven_des even_des_src 0 PULSE(0 {vdd} 0 20p 20p 105p 250p)
Vodd_des odd_des_src 0 PULSE({vdd} 0 0 20p 20p 105p 250p)
Reven_div even_div_src clk_even_div 50
Reven_des even_des_src clk_even 50
Rodd_des odd_des_src clk_odd 50

* Byte reset, released 37 ps after a clk_even edge
Vrst rst_src 0 PWL(0 {vdd} 537p {vdd} 557p 0)
Rrst rst_src rst 1k

* Slicer outputs, PRBS7 line bits, each valid 60 ps after its clock edge
Veven slicer_even 0 PWL( 0 0 810p 0 830p {vdd} 1060p {vdd} 1080p 0 1560p 0 1580p {vdd} 1810p {vdd}
+ 1830p 0 2310p 0 2330p {vdd} 2810p {vdd} 2830p 0 3060p 0 3080p {vdd} 3560p {vdd} 3580p 0 3810p 0
+ 3830p {vdd} 4060p {vdd} 4080p 0 4310p 0 4330p {vdd} 4810p {vdd} 4830p 0 5060p 0 5080p {vdd}
+ 6060p {vdd} 6080p 0 6310p 0 6330p {vdd} 6810p {vdd} 6830p 0 7560p 0 7580p {vdd} 8060p {vdd} 8080p 0
+ 8310p 0 8330p {vdd} 8560p {vdd} 8580p 0 9060p 0 9080p {vdd} 9310p {vdd} 9330p 0 9560p 0 9580p {vdd}
+ 10310p {vdd} 10330p 0 10560p 0 10580p {vdd})
Vodd slicer_odd 0 PWL( 0 0 1685p 0 1705p {vdd} 1935p {vdd} 1955p 0 3185p 0 3205p {vdd} 3685p {vdd}
+ 3705p 0 4685p 0 4705p {vdd} 4935p {vdd} 4955p 0 5185p 0 5205p {vdd} 5435p {vdd} 5455p 0 6185p 0
+ 6205p {vdd} 7185p {vdd} 7205p 0 7685p 0 7705p {vdd} 7935p {vdd} 7955p 0 8685p 0 8705p {vdd}
+ 8935p {vdd} 8955p 0 9185p 0 9205p {vdd} 9685p {vdd} 9705p 0 10185p 0 10205p {vdd} 10935p {vdd}
+ 10955p 0)
Rslicer_even slicer_even d_even 200
Rslicer_odd slicer_odd d_odd 200

* Devices under test
xclkdiv clk_even_div rst rclk vdd_div 0 rx_clkdiv
xdeser d_even d_odd clk_even clk_odd rclk q7 q6 q5 q4 q3 q2 q1 q0 vdd_des 0 deser_1to8

* Other seven deserialisers, FIFO clock and 60 fF of byte wire on rclk
Cother_rclk rclk 0 {(60f + 7*0.6f + 5f)*cscale}

* FIFO inputs
Cfifo0 q0 0 {1f*cscale}
Cfifo1 q1 0 {1f*cscale}
Cfifo2 q2 0 {1f*cscale}
Cfifo3 q3 0 {1f*cscale}
Cfifo4 q4 0 {1f*cscale}
Cfifo5 q5 0 {1f*cscale}
Cfifo6 q6 0 {1f*cscale}
Cfifo7 q7 0 {1f*cscale}

.control
save v(clk_even) v(clk_odd) v(rclk) v(d_even) v(d_odd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(vdd_bench) i(vdiv) i(vdes) i(veven_div) i(veven_des) i(vodd_des)
tran 1p 10.7n 0 2p
wrdata waves.txt v(clk_even) v(clk_odd) v(rclk) v(d_even) v(d_odd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* Pin capacitance from the charge of one rising edge
meas tran vsupply avg v(vdd_bench) from=1n to=2n
meas tran q_div_clk_even integ i(veven_div) from=2000p to=2120p
meas tran q_des_clk_even integ i(veven_des) from=2000p to=2120p
meas tran q_des_clk_odd integ i(vodd_des) from=2125p to=2245p
let cin_clkdiv_clk_even_ff = -1e15*q_div_clk_even/vsupply
let cin_deser_clk_even_ff = -1e15*q_des_clk_even/vsupply
let cin_deser_clk_odd_ff = -1e15*q_des_clk_odd/vsupply
echo "cin_clkdiv_clk_even_ff = $&cin_clkdiv_clk_even_ff"
echo "cin_deser_clk_even_ff = $&cin_deser_clk_even_ff"
echo "cin_deser_clk_odd_ff = $&cin_deser_clk_odd_ff"

* Supply current over whole words
meas tran i_div avg i(vdiv) from=2n to=10n
meas tran i_des avg i(vdes) from=2n to=10n
let idd_rx_clkdiv_ua = -1e6*i_div
let idd_deser_1to8_ua = -1e6*i_des
echo "idd_rx_clkdiv_ua = $&idd_rx_clkdiv_ua"
echo "idd_deser_1to8_ua = $&idd_deser_1to8_ua"

* Resample on a 1 ps grid for the word check
linearize v(rclk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd_bench)
let vh = 0.5*mean(v(vdd_bench))

* Expected line bits, even slicer first
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0

* Read eight words half an rclk period after each rising edge
meas tran t_word when v(rclk)=$&vh rise=1 td=2n
let got = vector(64)
let w = 0
while w < 8
  let index = floor((t_word + 500e-12 + w*1e-9)/1e-12 + 0.5)
  let j = 0
  while j < 8
    if j = 0
      let level = v(q0)[index]
    end
    if j = 1
      let level = v(q1)[index]
    end
    if j = 2
      let level = v(q2)[index]
    end
    if j = 3
      let level = v(q3)[index]
    end
    if j = 4
      let level = v(q4)[index]
    end
    if j = 5
      let level = v(q5)[index]
    end
    if j = 6
      let level = v(q6)[index]
    end
    if j = 7
      let level = v(q7)[index]
    end
    let k_got = 8*w + j
    if level > vh
      let got[k_got] = 1
    else
      let got[k_got] = 0
    end
    let j = j + 1
  end
  let w = w + 1
end

* Find the line bit that q[0] holds
let best = 1000
let best_lag = 0
let lag = 0
while lag <= 24
  let wrong = 0
  let n = 0
  while n < 64
    let k_sent = lag + n
    if abs(got[n] - bits[k_sent]) > 0.5
      let wrong = wrong + 1
    end
    let n = n + 1
  end
  if wrong < best
    let best = wrong
    let best_lag = lag
  end
  let lag = lag + 1
end

* Report
let rx_word_errors = best
let rx_bits = 64
let rx_q0_line_bit = best_lag
let rx_q0_even = 1 - (best_lag - 2*floor(best_lag/2))
echo "rx_word_errors = $&rx_word_errors"
echo "rx_bits = $&rx_bits"
echo "rx_q0_line_bit = $&rx_q0_line_bit"
echo "rx_q0_even = $&rx_q0_even"
.endc
.end
