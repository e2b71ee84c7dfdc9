// PHY logic top
module phy_logic import phy_pkg::*; (
  // PHY clocks and reset
  input  logic              clk_1g,
  input  logic              rst_n,
  input  logic [1:0]        rclk,
  // read data from the 16 deserialisers
  input  logic [15:0][7:0]  rd_data,
  // write data to the 16 serialisers
  output logic [15:0][7:0]  wr_data,
  output logic              drv_en, odt_en,
  // receiver codes
  output logic [1:0][5:0]   vref_code,
  output logic [15:0][4:0]  trim_even, trim_odd,
  output logic [1:0][1:0]   dqs_coarse,
  output logic [1:0][6:0]   dqs_fine,
  output logic [6:0]        pu_code, pd_code,
  // ZQ replica and comparators
  output logic              zq_clk, zq_swap,
  output logic [6:0]        zq_pu_code, zq_pd_code,
  input  logic              zq_comp_pu, zq_comp_pd,
  // read pattern asked of the DRAM: 0 PRBS7 on every DQ, 1 the marker word, 2 user data
  output logic [1:0]        dram_pattern,
  // register port on the word clock
  output logic              clk_word,
  input  logic              reg_write,
  input  logic [7:0]        reg_addr,
  input  logic [15:0]       reg_wdata,
  output logic [15:0]       reg_rdata,
  // user data on the word clock, after training
  input  logic [15:0][15:0] tx_word,
  output logic [15:0][15:0] rx_word,
  output logic              rx_valid
);

  // Release resets in each clock domain
  logic [1:0] rst_1g_sync, rst_word_sync;
  logic       rst_1g_n, rst_word_n;
  logic [NBYTE-1:0] rst_rclk_n;

  always_ff @(posedge clk_1g or negedge rst_n)
    if (!rst_n) rst_1g_sync <= '0;
    else rst_1g_sync <= {rst_1g_sync[0], 1'b1};

  assign rst_1g_n = rst_1g_sync[1];

  // Divide clk_1g by two on its falling edge. Word flops then sample the 1 GHz flops half a cycle
  // after they change, so neither direction of the crossing races in simulation.
  logic word_phase;

  always_ff @(negedge clk_1g or negedge rst_1g_n)
    if (!rst_1g_n) word_phase <= 1'b0;
    else word_phase <= ~word_phase;

  assign clk_word = word_phase;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) rst_word_sync <= '0;
    else rst_word_sync <= {rst_word_sync[0], 1'b1};

  assign rst_word_n = rst_word_sync[1];

  // Give the synchronously reset registers a synchroniser of their own
  logic [1:0] rst_train_sync;
  logic       rst_train_n;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) rst_train_sync <= '0;
    else rst_train_sync <= {rst_train_sync[0], 1'b1};

  assign rst_train_n = rst_train_sync[1];

  for (genvar b = 0; b < NBYTE; b++) begin : gen_rclk_reset
    logic [1:0] sync;
    always_ff @(negedge rclk[b] or negedge rst_n)
      if (!rst_n) sync <= '0;
      else sync <= {sync[0], 1'b1};
    assign rst_rclk_n[b] = sync[1];
  end

  // Registers, sequencer and training
  logic             seq_busy, seq_done, seq_fail;
  logic [2:0]       seq_step;
  logic [1:0]       seq_cause;
  logic             start, check, tx_prbs, write_mode;
  logic [5:0]       train_vref;
  logic [7:1][7:0]  timeout;
  logic [NBYTE-1:0][3:0] slip;
  logic [NBYTE-1:0] word_delay;
  logic             zq_load;
  logic [6:0]       zq_pu, zq_pd;
  logic             train_start, check_start, abort;
  logic [2:0]       train_step;
  logic             train_finished, train_failed, trained;
  logic [1:0]       train_cause;
  logic             train_write;
  logic [7:0]       train_addr;
  logic [15:0]      train_wdata;
  logic             flush;
  logic [1:0][2:0]  read_flags;
  logic [1:0][7:0]  read_errors;
  logic             check_go, check_done;
  logic [15:0]      check_word, prbs_word;
  logic             odd_first;
  logic [7:0]       count_even, count_odd;

  phy_regs u_regs (
    .clk           (clk_word),
    .rst_n         (rst_word_n),
    .rst_sync_n    (rst_train_n),
    .reg_write     (reg_write),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .busy          (seq_busy),
    .train_write   (train_write),
    .train_addr    (train_addr),
    .train_wdata   (train_wdata),
    .zq_load       (zq_load),
    .zq_pu         (zq_pu),
    .zq_pd         (zq_pd),
    .done          (seq_done),
    .fail          (seq_fail),
    .step          (seq_step),
    .cause         (seq_cause),
    .read_flags    (read_flags),
    .read_errors   (read_errors),
    .start         (start),
    .check         (check),
    .tx_prbs       (tx_prbs),
    .write_mode    (write_mode),
    .train_vref    (train_vref),
    .timeout       (timeout),
    .vref_code     (vref_code),
    .dqs_coarse    (dqs_coarse),
    .dqs_fine      (dqs_fine),
    .pu_code       (pu_code),
    .pd_code       (pd_code),
    .slip          (slip),
    .word_delay    (word_delay),
    .trim_even     (trim_even),
    .trim_odd      (trim_odd)
  );

  phy_seq u_seq (
    .clk            (clk_word),
    .rst_n          (rst_word_n),
    .start          (start),
    .check          (check),
    .timeout        (timeout),
    .zq_comp_pu     (zq_comp_pu),
    .zq_comp_pd     (zq_comp_pd),
    .zq_clk         (zq_clk),
    .zq_swap        (zq_swap),
    .zq_pu_code     (zq_pu_code),
    .zq_pd_code     (zq_pd_code),
    .zq_load        (zq_load),
    .zq_pu          (zq_pu),
    .zq_pd          (zq_pd),
    .train_start    (train_start),
    .check_start    (check_start),
    .abort          (abort),
    .train_step     (train_step),
    .train_finished (train_finished),
    .train_failed   (train_failed),
    .train_cause    (train_cause),
    .busy           (seq_busy),
    .done           (seq_done),
    .fail           (seq_fail),
    .step           (seq_step),
    .cause          (seq_cause)
  );

  /* verilator lint_off UNUSEDSIGNAL */
  logic train_busy;
  /* verilator lint_on UNUSEDSIGNAL */

  rd_train u_train (
    .clk           (clk_word),
    .rst_n         (rst_train_n),
    .train_start   (train_start),
    .check_start   (check_start),
    .abort         (abort),
    .train_vref    (train_vref),
    .rx_word       (rx_word),
    .slip_odd      ({slip[1][0], slip[0][0]}),
    .check_go      (check_go),
    .check_word    (check_word),
    .odd_first     (odd_first),
    .check_done    (check_done),
    .count_even    (count_even),
    .count_odd     (count_odd),
    .reg_write     (train_write),
    .reg_addr      (train_addr),
    .reg_wdata     (train_wdata),
    .read_dq       (reg_addr[3:0]),
    .read_flags    (read_flags),
    .read_errors   (read_errors),
    .flush         (flush),
    .dram_pattern  (dram_pattern),
    .trained       (trained),
    .busy          (train_busy),
    .step          (train_step),
    .finished      (train_finished),
    .failed        (train_failed),
    .cause         (train_cause)
  );

  prbs7 u_prbs7 (
    .clk        (clk_word),
    .rst_n      (rst_train_n),
    .tx_word    (prbs_word),
    .start      (check_go),
    .rx_word    (check_word),
    .odd_first  (odd_first),
    .done       (check_done),
    .count_even (count_even),
    .count_odd  (count_odd)
  );

  // Read FIFOs and gearbox
  logic [NDQ-1:0][7:0]    fifo_byte;
  logic [NBYTE-1:0]       fifo_running;

  for (genvar b = 0; b < NBYTE; b++) begin : gen_fifo
    rd_fifo #(.WIDTH(64)) u_fifo (
      .wclk    (rclk[b]),
      .wrst_n  (rst_rclk_n[b]),
      .din     (rd_data[8 * b +: 8]),
      .rclk    (clk_1g),
      .rrst_n  (rst_1g_n),
      .flush   (flush),
      .dout    (fifo_byte[8 * b +: 8]),
      .running (fifo_running[b])
    );
  end

  gearbox u_gearbox (
    .clk_1g     (clk_1g),
    .word_phase (word_phase),
    .rd_byte    (fifo_byte),
    .slip       (slip),
    .word_delay (word_delay),
    .rx_word    (rx_word),
    .tx_prbs    (tx_prbs),
    .prbs_word  (prbs_word),
    .tx_word    (tx_word),
    .wr_data    (wr_data)
  );

  // Driver and termination: read while calibrating or training
  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      drv_en <= 1'b0;
      odt_en <= 1'b0;
      rx_valid <= 1'b0;
    end else begin
      drv_en <= write_mode && !seq_busy;
      odt_en <= !(write_mode && !seq_busy);
      rx_valid <= trained && !seq_busy && (&fifo_running);
    end

endmodule
