// PRBS7 generator and shared checker
module prbs7 import phy_pkg::*; (
  input  logic        clk,
  input  logic        rst_n,
  // generator
  output logic [15:0] tx_word,
  // checker
  input  logic        start,
  input  logic [15:0] rx_word,
  input  logic        odd_first,
  output logic        done,
  output logic [7:0]  count_even,
  output logic [7:0]  count_odd
);

  // Next 16 bits of x^7 + x^6 + 1 after a seed whose bit 0 is the oldest
  function automatic logic [15:0] extend(logic [6:0] seed);
    logic [22:0] line;
    line[6:0] = seed;
    for (int i = 7; i < 23; i++) line[i] = line[i - 7] ^ line[i - 6];
    return line[22:7];
  endfunction

  function automatic logic [7:0] ones(logic [7:0] value);
    logic [7:0] sum = '0;
    for (int i = 0; i < 8; i++) sum = sum + {7'd0, value[i]};
    return sum;
  endfunction

  function automatic logic [7:0] saturate(logic [7:0] count, logic [7:0] add);
    logic [8:0] sum = {1'b0, count} + {1'b0, add};
    return sum[8] ? 8'hFF : sum[7:0];
  endfunction

  // Generate
  logic [6:0] tx_state;

  assign tx_word = extend(tx_state);

  always_ff @(posedge clk)
    if (!rst_n) tx_state <= 7'h7F;
    else tx_state <= tx_word[15:9];

  // Next 8 bits of x^7 + x^6 + 1 after a seed whose bit 0 is the oldest
  function automatic logic [7:0] extend_half(logic [6:0] seed);
    logic [14:0] line;
    line[6:0] = seed;
    for (int i = 7; i < 15; i++) line[i] = line[i - 7] ^ line[i - 6];
    return line[14:7];
  endfunction

  // Check each slicer's bits on their own. Every second bit of PRBS7 is again PRBS7 of the same
  // polynomial, so a slicer that fails cannot keep the other one from locking. A segment that follows
  // the recurrence from a non-zero seed is a true PRBS7 segment, so it holds no run of 7 zeros or of
  // more than 7 ones. After an odd bit-slip the word's even bits come from the odd slicer, so each
  // lane then takes the other bits of the word and its count stays with its own slicer.
  typedef enum logic [1:0] {IDLE, LOCK, COUNT} state_t;
  state_t     state [2];
  logic [7:0] half [2];
  logic [7:0] expected [2];
  logic [7:0] errors [2];
  logic [7:0] count [2];
  logic [6:0] seed [2];
  logic [3:0] words [2];
  logic [1:0]       segment_valid;

  always_comb
    for (int p = 0; p < 2; p++) begin
      for (int i = 0; i < 8; i++) half[p][i] = odd_first ? rx_word[2 * i + 1 - p] : rx_word[2 * i + p];
      segment_valid[p] = (half[p][6:0] != 7'd0) && (half[p][7] == (half[p][0] ^ half[p][1]));
      expected[p] = extend_half(seed[p]);
      errors[p] = half[p] ^ expected[p];
    end

  for (genvar p = 0; p < 2; p++) begin : gen_lane
    always_ff @(posedge clk)
      if (!rst_n) begin
        state[p] <= IDLE;
        words[p] <= '0;
        count[p] <= '0;
      end else begin
        case (state[p])
          IDLE:
            if (start) begin
              state[p] <= LOCK;
              words[p] <= '0;
              count[p] <= '0;
            end

          // Lock once, then run free so that every error stays at its own bit
          LOCK:
            if (segment_valid[p]) begin
              state[p] <= COUNT;
              seed[p] <= half[p][7:1];
              words[p] <= '0;
            end else if (words[p] == 4'(LOCK_WORDS - 1)) begin
              state[p] <= IDLE;
              count[p] <= 8'hFF;
            end else begin
              words[p] <= words[p] + 4'd1;
            end

          COUNT: begin
            seed[p] <= expected[p][7:1];
            words[p] <= words[p] + 4'd1;
            count[p] <= saturate(count[p], ones(errors[p]));
            if (words[p] == 4'(CHECK_WORDS - 1)) state[p] <= IDLE;
          end

          default: state[p] <= IDLE;
        endcase
      end
  end

  // Report when both slicers have finished
  logic running;

  always_ff @(posedge clk)
    if (!rst_n) begin
      running <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= running && state[0] == IDLE && state[1] == IDLE;
      if (start) running <= 1'b1;
      else if (state[0] == IDLE && state[1] == IDLE) running <= 1'b0;
    end

  assign count_even = count[0];
  assign count_odd = count[1];

endmodule
