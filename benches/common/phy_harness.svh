// PHY logic and model harness

  // Logic ports
  logic              clk_1g, clk_word, rst_n;
  logic [1:0]        rclk;
  logic [15:0][7:0]  rd_data, wr_data;
  logic              drv_en, odt_en;
  logic [1:0][5:0]   vref_code;
  logic [15:0][4:0]  trim_even, trim_odd;
  logic [1:0][1:0]   dqs_coarse;
  logic [1:0][6:0]   dqs_fine;
  logic [6:0]        pu_code, pd_code;
  logic              zq_clk, zq_swap;
  logic [6:0]        zq_pu_code, zq_pd_code;
  logic              zq_comp_pu, zq_comp_pd;
  logic [1:0]        dram_pattern;
  logic              reg_write;
  logic [7:0]        reg_addr;
  logic [15:0]       reg_wdata, reg_rdata;
  logic [15:0][15:0] tx_word;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0][15:0] rx_word;
  logic              rx_valid;
  /* verilator lint_on UNUSEDSIGNAL */

  phy_logic u_logic (.*);

  // Hold the logic in reset with the register port idle
  task automatic hold_reset();
    rst_n = 1'b0;
    reg_write = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
  endtask

  // Register port, driven on the falling edge of the word clock
  task automatic write_register(input logic [7:0] address, input logic [15:0] data);
    @(negedge clk_word);
    reg_write = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  // Read data is registered on the rising edge after the address
  task automatic read_register(input logic [7:0] address, output logic [15:0] data);
    @(negedge clk_word);
    reg_addr = address;
    @(negedge clk_word);
    data = reg_rdata;
  endtask

  // Decode a sign-magnitude trim code
  function automatic int trim_value(logic [4:0] code);
    return code[4] ? -int'(code[3:0]) : int'(code[3:0]);
  endfunction

`ifndef PHY_HARNESS_LOGIC_ONLY
  // Model ports
  logic              phy_rst_n;
  logic [1:0]        sent_pattern;
  logic [15:0][15:0] dram_user_word;

  phy_model u_model (
    .clk_1g, .rclk, .rd_data, .wr_data, .drv_en, .odt_en, .vref_code, .trim_even, .trim_odd,
    .dqs_coarse, .dqs_fine, .pu_code, .pd_code, .zq_clk, .zq_swap, .zq_pu_code, .zq_pd_code,
    .zq_comp_pu, .zq_comp_pd, .phy_rst_n, .dram_pattern (sent_pattern), .dram_user_word
  );

  // The bench DRAM can send PRBS7 after training, whatever the logic asks for
  bit bench_prbs = 1'b0;

  assign sent_pattern = bench_prbs ? PATTERN_PRBS : dram_pattern;

  // Reset the PHY for 20 ns with the logic held and no user data, then release the PHY
  task automatic reset_phy();
    hold_reset();
    phy_rst_n = 1'b0;
    tx_word = '0;
    dram_user_word = '0;
    #20_000;
    phy_rst_n = 1'b1;
  endtask
`endif
