// Read word FIFO of one byte
module rd_fifo #(parameter int WIDTH = 64) (
  input  logic             wclk,
  input  logic             wrst_n,
  input  logic [WIDTH-1:0] din,
  input  logic             rclk,
  input  logic             rrst_n,
  input  logic             flush,
  output logic [WIDTH-1:0] dout,
  output logic             running
);

  logic [WIDTH-1:0] mem [4];
  logic [2:0] wbin, wgray;
  logic [2:0] wgray_sync0, wgray_sync1, wbin_seen;
  logic [1:0] rstart;
  logic [3:0] rentry;
  logic [1:0] flush_sync;

  function automatic logic [2:0] from_gray(logic [2:0] value);
    return {value[2], value[2] ^ value[1], value[2] ^ value[1] ^ value[0]};
  endfunction

  // Write a word every byte clock, restarting after a flush
  always_ff @(negedge wclk or negedge wrst_n)
    if (!wrst_n) flush_sync <= 2'b11;
    else flush_sync <= {flush_sync[0], flush};

  always_ff @(negedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      wbin <= '0;
      wgray <= '0;
    end else if (flush_sync[1]) begin
      wbin <= '0;
      wgray <= '0;
    end else begin
      wbin <= wbin + 3'd1;
      wgray <= (wbin + 3'd1) ^ ((wbin + 3'd1) >> 1);
    end

  // Hold each entry in latches, open while the byte clock is high. The pointer moves on the falling
  // edge, so an entry's enable never changes while the clock is high.
  for (genvar i = 0; i < 4; i++) begin : gen_entry
    always_latch
      if (wclk && !flush_sync[1] && wbin[1:0] == 2'(i)) mem[i] = din;
  end

  // Follow the writer two entries behind. The clocks have the same frequency, so after the start
  // the distance holds and neither side looks at the other's pointer again.
  always_ff @(posedge rclk or negedge rrst_n)
    if (!rrst_n) begin
      wgray_sync0 <= '0;
      wgray_sync1 <= '0;
    end else begin
      wgray_sync0 <= wgray;
      wgray_sync1 <= wgray_sync0;
    end

  assign wbin_seen = from_gray(wgray_sync1);
  assign rstart = wbin_seen[1:0] + 2'd1;

  // Point at the entry being read by a one-hot ring, which is all zero while stopped
  always_ff @(posedge rclk or negedge rrst_n)
    if (!rrst_n) begin
      rentry <= '0;
      running <= 1'b0;
    end else if (flush) begin
      rentry <= '0;
      running <= 1'b0;
    end else if (!running) begin
      if (wbin_seen >= 3'd2) begin
        running <= 1'b1;
        rentry <= 4'd1 << rstart;
      end
    end else begin
      rentry <= {rentry[2:0], rentry[3]};
    end

  // Read zeros while stopped, also from entries never written
  always_comb begin
    dout = '0;
    for (int i = 0; i < 4; i++) dout |= mem[i] & {WIDTH{rentry[i]}};
  end

endmodule
