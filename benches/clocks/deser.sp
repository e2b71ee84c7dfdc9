bocca-dq receive clock divider and deserialiser testbench
.options klu

* Supplies, ramped from 0 V
* The run starts with every node at 0 V (uic) rather than solve an operating point through the kit
* flops' latches, and the supplies and the asserted reset ramp up over the first 0.5 ns.
Vdiv vdd_div 0 PWL(0 0 500p {vdd})
Vdes vdd_des 0 PWL(0 0 500p {vdd})
Vbench vdd_bench 0 PWL(0 0 500p {vdd})

* Delayed DQS phases, 4 GHz with 20 ps edges behind 50 ohm, one source per pin
Veven_div even_div_src 0 PULSE(0 {vdd} 0 20p 20p 105p 250p)
Veven_des even_des_src 0 PULSE(0 {vdd} 0 20p 20p 105p 250p)
Vodd_des odd_des_src 0 PULSE({vdd} 0 0 20p 20p 105p 250p)
Reven_div even_div_src clk_even_div 50
Reven_des even_des_src clk_even 50
Rodd_des odd_des_src clk_odd 50

* Byte reset, released 37 ps after a clk_even edge 0.5 ns after the ramp
Vrst rst_src 0 PWL(0 0 500p {vdd} 1037p {vdd} 1057p 0)
Rrst rst_src rst 1k

* Slicer outputs, PRBS7 line bits, each valid 60 ps after its clock edge
Veven slicer_even 0 PWL( 0 0 1310p 0 1330p {vdd} 1560p {vdd} 1580p 0 2060p 0 2080p {vdd} 2310p {vdd}
+ 2330p 0 2810p 0 2830p {vdd} 3310p {vdd} 3330p 0 3560p 0 3580p {vdd} 4060p {vdd} 4080p 0 4310p 0
+ 4330p {vdd} 4560p {vdd} 4580p 0 4810p 0 4830p {vdd} 5310p {vdd} 5330p 0 5560p 0 5580p {vdd}
+ 6560p {vdd} 6580p 0 6810p 0 6830p {vdd} 7310p {vdd} 7330p 0 8060p 0 8080p {vdd} 8560p {vdd} 8580p 0
+ 8810p 0 8830p {vdd} 9060p {vdd} 9080p 0 9560p 0 9580p {vdd} 9810p {vdd} 9830p 0 10060p 0
+ 10080p {vdd} 10810p {vdd} 10830p 0 11060p 0 11080p {vdd})
Vodd slicer_odd 0 PWL( 0 0 2185p 0 2205p {vdd} 2435p {vdd} 2455p 0 3685p 0 3705p {vdd} 4185p {vdd}
+ 4205p 0 5185p 0 5205p {vdd} 5435p {vdd} 5455p 0 5685p 0 5705p {vdd} 5935p {vdd} 5955p 0 6685p 0
+ 6705p {vdd} 7685p {vdd} 7705p 0 8185p 0 8205p {vdd} 8435p {vdd} 8455p 0 9185p 0 9205p {vdd}
+ 9435p {vdd} 9455p 0 9685p 0 9705p {vdd} 10185p {vdd} 10205p 0 10685p 0 10705p {vdd} 11435p {vdd}
+ 11455p 0)
Rslicer_even slicer_even d_even 200
Rslicer_odd slicer_odd d_odd 200

* Devices under test
xclkdiv clk_even_div rst rclk vdd_div 0 rx_clkdiv
xdeser d_even d_odd clk_even clk_odd rclk q7 q6 q5 q4 q3 q2 q1 q0 vdd_des 0 deser_1to8

* Other seven deserialisers, FIFO clock and 60 fF of byte wire on rclk
Cother_rclk rclk 0 {(60f*wscale + 7*0.6f + 5f)*cscale}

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
tran 1p 11.2n 0 2p uic
wrdata waves.txt v(clk_even) v(clk_odd) v(rclk) v(d_even) v(d_odd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* Pin capacitance from the charge of one rising edge
meas tran vsupply avg v(vdd_bench) from=1.5n to=2.5n
meas tran q_div_clk_even integ i(veven_div) from=2500p to=2620p
meas tran q_des_clk_even integ i(veven_des) from=2500p to=2620p
meas tran q_des_clk_odd integ i(vodd_des) from=2625p to=2745p
let cin_clkdiv_clk_even_ff = -1e15*q_div_clk_even/vsupply
let cin_deser_clk_even_ff = -1e15*q_des_clk_even/vsupply
let cin_deser_clk_odd_ff = -1e15*q_des_clk_odd/vsupply
echo "cin_clkdiv_clk_even_ff = $&cin_clkdiv_clk_even_ff"
echo "cin_deser_clk_even_ff = $&cin_deser_clk_even_ff"
echo "cin_deser_clk_odd_ff = $&cin_deser_clk_odd_ff"

* Supply current over whole words
meas tran i_div avg i(vdiv) from=2.5n to=10.5n
meas tran i_des avg i(vdes) from=2.5n to=10.5n
let idd_rx_clkdiv_ua = -1e6*i_div
let idd_deser_1to8_ua = -1e6*i_des
echo "idd_rx_clkdiv_ua = $&idd_rx_clkdiv_ua"
echo "idd_deser_1to8_ua = $&idd_deser_1to8_ua"

* Resample on a 1 ps grid for the word check
linearize v(rclk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd_bench)
let vh = 0.5*vecmax(v(vdd_bench))

* Expected line bits, even slicer first
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0

* Read eight words half an rclk period after each rising edge
meas tran t_word when v(rclk)=$&vh rise=1 td=2.5n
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
