// Reset test of the PHY logic
`timescale 1ps/1ps

module tb_reset;

  // The logic alone, its PHY inputs driven here
  `define PHY_HARNESS_LOGIC_ONLY
  `include "phy_harness.svh"

  // Hold the data and comparator inputs at known values
  initial begin
    zq_comp_pu = 1'b0;
    zq_comp_pd = 1'b0;
    for (int n = 0; n < 16; n++) begin
      rd_data[n] = 8'(8'h35 + 8'(n));
      tx_word[n] = 16'(16'h5A00 + 16'(n));
    end
  end

  // Run the PHY clocks through the reset, the byte clocks at their own phases
  initial begin
    clk_1g = 1'b0;
    rclk = 2'b00;
    forever #500 clk_1g = ~clk_1g;
  end
  initial begin
    #130;
    forever #500 rclk[0] = ~rclk[0];
  end
  initial begin
    #370;
    forever #500 rclk[1] = ~rclk[1];
  end

  // Count the outputs that are unknown in any bit
  function automatic int unknown_outputs();
    int count = 0;
    if ($isunknown(wr_data)) count++;
    if ($isunknown(drv_en)) count++;
    if ($isunknown(odt_en)) count++;
    if ($isunknown(vref_code)) count++;
    if ($isunknown(trim_even)) count++;
    if ($isunknown(trim_odd)) count++;
    if ($isunknown(dqs_coarse)) count++;
    if ($isunknown(dqs_fine)) count++;
    if ($isunknown(pu_code)) count++;
    if ($isunknown(pd_code)) count++;
    if ($isunknown(zq_clk)) count++;
    if ($isunknown(zq_swap)) count++;
    if ($isunknown(zq_pu_code)) count++;
    if ($isunknown(zq_pd_code)) count++;
    if ($isunknown(dram_pattern)) count++;
    if ($isunknown(clk_word)) count++;
    if ($isunknown(reg_rdata)) count++;
    if ($isunknown(rx_word)) count++;
    if ($isunknown(rx_valid)) count++;
    return count;
  endfunction

  // Assert reset from the start (an edge from unknown), release it after 40 ns, allow 1 us for the
  // reset sequence, then watch 2 us of idle running
  int worst = 0;
  int now;

  initial begin
    hold_reset();
    #40000;
    rst_n = 1'b1;
    $display("reset released at %0t ps", $time);
    #1000000;
    $display("reset sequence over at %0t ps, checking outputs", $time);
    repeat (2000) begin
      @(posedge clk_1g);
      #250;
      now = unknown_outputs();
      if (now > worst) begin
        worst = now;
        $display("%0d outputs unknown at %0t ps", now, $time);
      end
    end
    $display("unknown_outputs %0d", worst);
    $finish;
  end

endmodule
