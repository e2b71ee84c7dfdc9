// Read training on the model
`timescale 1ps/1ps

module tb_train;
  import phy_pkg::*;

  // Word clocks allowed for calibration and training together (+limit=N)
  localparam int LIMIT = 2_000_000;

  // Line bits of the pad waveform, as the read lane sends
  localparam int WAVEFORM_BITS = 296;

  `include "phy_harness.svh"

  // Write the code registers as they stand, one address and value a line in hex
  task automatic save_registers(string path);
    logic [7:0] addresses [$];
    logic [15:0] value;
    int file;
    addresses = '{ADDR_VREF, ADDR_DQS0, ADDR_DQS1, ADDR_ZQ, ADDR_SLIP};
    for (int n = 0; n < 16; n++) addresses.push_back(ADDR_TRIM + 8'(n));
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tb_train: cannot write %s", path);
    $fwrite(file, "# code registers after training: address value\n");
    foreach (addresses[i]) begin
      read_register(addresses[i], value);
      $fwrite(file, "%02h %04h\n", addresses[i], value);
    end
    $fclose(file);
  endtask

  initial begin
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] status, value, flags, errors;
    /* verilator lint_on UNUSEDSIGNAL */
    int limit, cycles, failures, flagged, closed;
    string waveform, registers;
    real middle, threshold, margin, top;

    limit = LIMIT;
    void'($value$plusargs("limit=%d", limit));
    waveform = "pad_dq0.txt";
    void'($value$plusargs("waveform=%s", waveform));
    registers = "registers.txt";
    void'($value$plusargs("registers=%s", registers));

    // Reset the PHY and the logic
    reset_phy();
    #10_000;
    rst_n = 1'b1;
    repeat (8) @(posedge clk_word);

    // Calibrate and train
    $display("tb_train: start at %0t ps", $time);
    write_register(ADDR_CTRL, 16'h0001);
    cycles = 0;
    status = '0;
    while (cycles < limit) begin
      read_register(ADDR_STATUS, status);
      cycles += 2;
      if (cycles % 100_000 == 0) $display("tb_train: %0d word clocks, step %0d", cycles, status[6:4]);
      if (status[1] || status[2]) break;
    end
    $display("tb_train: result done=%0d fail=%0d cause=%0d step=%0d word_clocks=%0d sim_ns=%0d", status[1], status[2],
             status[9:8], status[6:4], cycles, $time / 1000);
    failures = (status[1] && !status[2]) ? 0 : 1;
    if (cycles >= limit) $display("tb_train: no done or fail within %0d word clocks", limit);

    // Codes
    read_register(ADDR_ZQ, value);
    $display("tb_train: zq pu_code=%0d pd_code=%0d", value[6:0], value[14:8]);
    read_register(ADDR_VREF, value);
    $display("tb_train: vref byte0=%0d byte1=%0d", value[5:0], value[13:8]);
    for (int b = 0; b < 2; b++) begin
      read_register(b == 0 ? ADDR_DQS0 : ADDR_DQS1, value);
      $display("tb_train: dqs byte=%0d coarse=%0d fine=%0d", b, value[9:8], value[6:0]);
      for (int parity = 0; parity < 2; parity++)
        $display("tb_train: sampling byte=%0d parity=%0d instant_ps=%.3f", b, parity, u_model.sample_instant(b, parity));
    end
    read_register(ADDR_SLIP, value);
    $display("tb_train: slip byte0=%0d byte1=%0d word_offset0=%0d word_offset1=%0d", value[3:0], value[7:4],
             u_model.word_offset[0], u_model.word_offset[1]);

    save_registers(registers);

    // Slicers against the eye of the model
    flagged = 0;
    closed = 0;
    for (int n = 0; n < 16; n++) begin
      read_register(ADDR_TRIM + 8'(n), value);
      read_register(ADDR_FLAGS + 8'(n), flags);
      read_register(ADDR_ERRORS + 8'(n), errors);
      for (int parity = 0; parity < 2; parity++) begin
        middle = u_model.eye_middle(n, parity);
        threshold = u_model.threshold(n, parity);
        margin = u_model.eye_margin(n, parity);
        top = u_model.eye_top(n, parity);
        $display("tb_train: slicer dq=%0d parity=%0d trim=%0d flags=%0d errors=%0d offset_mv=%.2f threshold=%.5f middle=%.5f top=%.5f margin_mv=%.2f",
                 n, parity, trim_value(parity == 0 ? value[4:0] : value[12:8]), parity == 0 ? flags[2:0] : flags[10:8],
                 parity == 0 ? errors[7:0] : errors[15:8], u_model.offset[n][parity] * 1e3, threshold, middle,
                 top, margin * 1e3);
        if ((parity == 0 ? flags[1:0] : flags[9:8]) != 2'b00) flagged++;
        if (margin <= 0.0) closed++;
      end
    end
    failures += flagged + closed;
    $display("tb_train: failures=%0d flagged=%0d closed=%0d", failures, flagged, closed);

    // Noise-free pad waveform of DQ0 at the trained codes
    u_model.write_pad_waveform(waveform, WAVEFORM_BITS);
    $display("tb_train: waveform %s", waveform);
    $finish;
  end

endmodule
