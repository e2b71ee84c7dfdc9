// Read and write gearbox
module gearbox import phy_pkg::*; (
  input  logic                  clk_1g,
  input  logic                  word_phase,
  // read words from the byte FIFOs, zero while a FIFO is stopped
  input  logic [NDQ-1:0][7:0]   rd_byte,
  input  logic [NBYTE-1:0][3:0] slip,
  input  logic [NBYTE-1:0]      word_delay,
  output logic [NDQ-1:0][15:0]  rx_word,
  // write words toward the serialisers, the user's or PRBS7 on every DQ
  input  logic                  tx_prbs,
  input  logic [15:0]           prbs_word,
  input  logic [NDQ-1:0][15:0]  tx_word,
  output logic [NDQ-1:0][7:0]   wr_data
);

  // Select the half of the word to send, low half first
  logic [7:0] prbs_byte;
  logic       send_prbs, send_low, send_high;

  assign prbs_byte = word_phase ? prbs_word[7:0] : prbs_word[15:8];
  assign send_prbs = tx_prbs;
  assign send_low = !tx_prbs && word_phase;
  assign send_high = !tx_prbs && !word_phase;

  for (genvar n = 0; n < NDQ; n++) begin : gen_dq
    logic [7:0]  middle, oldest, slipped, aligned, previous;
    logic [1:0][7:0] held;
    logic [22:0] window;
    logic [14:0] shift8;
    logic [10:0] shift4;
    logic [8:0]  shift2;
    logic [3:0]  amount;

    assign amount = slip[n / 8];

    // Keep two bytes of the line behind the FIFO output, and two slipped bytes for the word delay.
    // These flops carry no reset, because the clocks run through the reset and their inputs are
    // known by then.
    always_ff @(posedge clk_1g) begin
      middle <= rd_byte[n];
      oldest <= middle;
      held <= {held[0], slipped};
      previous <= aligned;
    end

    // Slip by a log shifter, earliest bit in bit 0. Odd slips are needed too, because the DQS eye
    // that training finds can put the DRAM's odd bits on the even slicer.
    assign window = {rd_byte[n][6:0], middle, oldest};
    assign shift8 = amount[3] ? window[22:8] : window[14:0];
    assign shift4 = amount[2] ? shift8[14:4] : shift8[10:0];
    assign shift2 = amount[1] ? shift4[10:2] : shift4[8:0];
    assign slipped = amount[0] ? shift2[8:1] : shift2[7:0];

    // Delay a byte that runs a whole word ahead of the other
    assign aligned = word_delay[n / 8] ? held[1] : slipped;

    // Pair two bytes into the word, sampled on the word clock's rising edge
    assign rx_word[n] = {aligned, previous};

    always_ff @(posedge clk_1g)
      wr_data[n] <= (prbs_byte & {8{send_prbs}}) | (tx_word[n][7:0] & {8{send_low}})
                    | (tx_word[n][15:8] & {8{send_high}});
  end

endmodule
