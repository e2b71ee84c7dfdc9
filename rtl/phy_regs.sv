// Register block
module phy_regs import phy_pkg::*; (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       rst_sync_n,
  // host port
  input  logic                       reg_write,
  input  logic [7:0]                 reg_addr,
  input  logic [15:0]                reg_wdata,
  output logic [15:0]                reg_rdata,
  // training port, which owns the writes while training runs
  input  logic                       busy,
  input  logic                       train_write,
  input  logic [7:0]                 train_addr,
  input  logic [15:0]                train_wdata,
  // ZQ results
  input  logic                       zq_load,
  input  logic [6:0]                 zq_pu, zq_pd,
  // status and slicer results
  input  logic                       done, fail,
  input  logic [2:0]                 step,
  input  logic [1:0]                 cause,
  input  logic [1:0][2:0]            read_flags,
  input  logic [1:0][7:0]            read_errors,
  // control
  output logic                       start, check,
  output logic                       tx_prbs, write_mode,
  output logic [5:0]                 train_vref,
  output logic [7:1][7:0]            timeout,
  // codes
  output logic [NBYTE-1:0][5:0]      vref_code,
  output logic [NBYTE-1:0][1:0]      dqs_coarse,
  output logic [NBYTE-1:0][6:0]      dqs_fine,
  output logic [6:0]                 pu_code, pd_code,
  output logic [NBYTE-1:0][3:0]      slip,
  output logic [NBYTE-1:0]           word_delay,
  output logic [NDQ-1:0][4:0]        trim_even, trim_odd
);

  logic        write;
  logic [7:0]  addr;
  logic [15:0] data;

  // Select the writer. A ZQ result comes as a write of the ZQ register, one clock before training
  // starts writing.
  always_comb
    if (zq_load) begin
      write = 1'b1;
      addr = ADDR_ZQ;
      data = {1'b0, zq_pd, 1'b0, zq_pu};
    end else if (busy) begin
      write = train_write;
      addr = train_addr;
      data = train_wdata;
    end else begin
      write = reg_write;
      addr = reg_addr;
      data = reg_wdata;
    end

  // Start and check pulses
  always_ff @(posedge clk)
    if (!rst_sync_n) begin
      start <= 1'b0;
      check <= 1'b0;
    end else begin
      start <= write && addr == ADDR_CTRL && data[0];
      check <= write && addr == ADDR_CTRL && data[1];
    end

  // Register the write, then open the addressed latches while the clock is low
  logic        write_held;
  logic [7:0]  addr_held;
  logic [15:0] data_held;

  always_ff @(posedge clk)
    if (!rst_sync_n) write_held <= 1'b0;
    else write_held <= write;

  always_ff @(posedge clk) begin
    addr_held <= addr;
    data_held <= data;
  end

  // Keep every setting in latches, which reset holds open at the reset values. The latch input takes
  // the write data only while a write is held, so that it does not change as the reset ends.
  localparam logic [15:0] TIMEOUT_A_RESET = {8'd128, 8'd4};
  localparam logic [15:0] TIMEOUT_B_RESET = {8'd128, 8'd32};
  localparam logic [15:0] TIMEOUT_C_RESET = {8'd8, 8'd128};
  localparam logic [7:0]  TIMEOUT_D_RESET = 8'd8;

  logic use_data;

  assign use_data = write_held && rst_n;

  function automatic logic opens(logic [7:0] address, logic clock, logic resetting, logic held,
                                 logic [7:0] held_address);
    return resetting || (!clock && held && held_address == address);
  endfunction

  always_latch begin
    if (opens(ADDR_CTRL, clk, !rst_n, write_held, addr_held))
      {write_mode, tx_prbs} = use_data ? data_held[5:4] : 2'b00;
    if (opens(ADDR_TRAIN_VREF, clk, !rst_n, write_held, addr_held))
      train_vref = use_data ? data_held[5:0] : VREF_START;
    if (opens(ADDR_TIMEOUT_A, clk, !rst_n, write_held, addr_held))
      {timeout[2], timeout[1]} = use_data ? data_held : TIMEOUT_A_RESET;
    if (opens(ADDR_TIMEOUT_B, clk, !rst_n, write_held, addr_held))
      {timeout[4], timeout[3]} = use_data ? data_held : TIMEOUT_B_RESET;
    if (opens(ADDR_TIMEOUT_C, clk, !rst_n, write_held, addr_held))
      {timeout[6], timeout[5]} = use_data ? data_held : TIMEOUT_C_RESET;
    if (opens(ADDR_TIMEOUT_D, clk, !rst_n, write_held, addr_held))
      timeout[7] = use_data ? data_held[7:0] : TIMEOUT_D_RESET;
    if (opens(ADDR_SLIP, clk, !rst_n, write_held, addr_held))
      {word_delay, slip} = use_data ? data_held[9:0] : '0;
    if (opens(ADDR_VREF, clk, !rst_n, write_held, addr_held))
      vref_code = use_data ? {data_held[13:8], data_held[5:0]} : {NBYTE{VREF_START}};
    if (opens(ADDR_DQS0, clk, !rst_n, write_held, addr_held))
      {dqs_coarse[0], dqs_fine[0]} = use_data ? {data_held[9:8], data_held[6:0]} : '0;
    if (opens(ADDR_DQS1, clk, !rst_n, write_held, addr_held))
      {dqs_coarse[1], dqs_fine[1]} = use_data ? {data_held[9:8], data_held[6:0]} : '0;
    if (opens(ADDR_ZQ, clk, !rst_n, write_held, addr_held))
      {pd_code, pu_code} = use_data ? {data_held[14:8], data_held[6:0]} : {ZQ_MID, ZQ_MID};
    for (int n = 0; n < NDQ; n++)
      if (opens(ADDR_TRIM + 8'(n), clk, !rst_n, write_held, addr_held))
        {trim_odd[n], trim_even[n]} = use_data ? {data_held[12:8], data_held[4:0]} : '0;
  end

  // Pick the addressed DQ's trims
  logic [9:0] trim_pick;

  always_comb begin
    trim_pick = '0;
    for (int n = 0; n < NDQ; n++) trim_pick |= {trim_odd[n], trim_even[n]} & {10{reg_addr[3:0] == 4'(n)}};
  end

  // Read back. The slicer flags and error counts come from the training store, which looks up the
  // DQ in reg_addr[3:0] itself.
  always_ff @(posedge clk)
    if (!rst_sync_n) reg_rdata <= '0;
    else if (reg_addr[7:4] == ADDR_TRIM[7:4])
      reg_rdata <= {3'd0, trim_pick[9:5], 3'd0, trim_pick[4:0]};
    else if (reg_addr[7:5] == ADDR_FLAGS[7:5] && !reg_addr[4])
      reg_rdata <= {5'd0, read_flags[1], 5'd0, read_flags[0]};
    else if (reg_addr[7:5] == ADDR_ERRORS[7:5] && !reg_addr[4])
      reg_rdata <= {read_errors[1], read_errors[0]};
    else
      case (reg_addr)
        ADDR_CTRL: reg_rdata <= {10'd0, write_mode, tx_prbs, 4'd0};
        ADDR_STATUS: reg_rdata <= {6'd0, cause, 1'b0, step, 1'b0, fail, done, busy};
        ADDR_TRAIN_VREF: reg_rdata <= {10'd0, train_vref};
        ADDR_TIMEOUT_A: reg_rdata <= {timeout[2], timeout[1]};
        ADDR_TIMEOUT_B: reg_rdata <= {timeout[4], timeout[3]};
        ADDR_TIMEOUT_C: reg_rdata <= {timeout[6], timeout[5]};
        ADDR_TIMEOUT_D: reg_rdata <= {8'd0, timeout[7]};
        ADDR_VREF: reg_rdata <= {2'd0, vref_code[1], 2'd0, vref_code[0]};
        ADDR_DQS0: reg_rdata <= {6'd0, dqs_coarse[0], 1'b0, dqs_fine[0]};
        ADDR_DQS1: reg_rdata <= {6'd0, dqs_coarse[1], 1'b0, dqs_fine[1]};
        ADDR_ZQ: reg_rdata <= {1'b0, pd_code, 1'b0, pu_code};
        ADDR_SLIP: reg_rdata <= {6'd0, word_delay, slip[1], slip[0]};
        default: reg_rdata <= '0;
      endcase

endmodule
