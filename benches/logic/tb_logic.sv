// Logic testbench around the model
`timescale 1ps/1ps

module tb_logic;
  import phy_pkg::*;

  // Word-clock limits of each wait
  localparam int TRAIN_LIMIT = 600_000;
  localparam int PRBS_WORDS = 80;
  localparam int USER_WORDS = 160;
  localparam int USER_HOLD = 12;

  // Simulated time after which a run counts as hung (ps), past every limit above
  localparam real WATCHDOG_PS = 1.5e9;

  // Share of the replica range by which a ZQ resistor must clear its ends to be judged
  localparam real ZQ_MARGIN = 0.10;

  `include "phy_harness.svh"

  // Check bookkeeping
  int checks = 0;
  int failed = 0;

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failed++;
      $display("FAIL: %s", what);
    end
  endfunction

  function automatic void finish();
    $display("summary: checks = %0d, failed = %0d", checks, failed);
    $finish;
  endfunction

  // Model values

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Largest step of a table around an index
  function automatic real trim_step(bit odd, int trim);
    real below = (trim > -15) ? magnitude(u_model.trim_shift[odd][trim + 15] - u_model.trim_shift[odd][trim + 14]) : 0.0;
    real above = (trim < 15) ? magnitude(u_model.trim_shift[odd][trim + 16] - u_model.trim_shift[odd][trim + 15]) : 0.0;
    return below > above ? below : above;
  endfunction

  function automatic real vref_step(int code);
    real below = (code > 0) ? u_model.vref_level[code] - u_model.vref_level[code - 1] : 0.0;
    real above = (code < 63) ? u_model.vref_level[code + 1] - u_model.vref_level[code] : 0.0;
    return below > above ? below : above;
  endfunction

  // Case expectations
  typedef enum int {TRAINED, FLAGGED, EITHER} slicer_expect_t;

  bit  expect_zq_fail, expect_margin_fail, allow_margin_fail;
  bit  dq_dead [16];
  slicer_expect_t slicer_expect [16][2];
  real slicer_middle [16][2];
  real slicer_need [16][2];

  // ZQ: the search ends at a rail when the resistor lies outside what the even replica codes reach
  typedef enum int {ZQ_PASSES, ZQ_FAILS, ZQ_UNCLEAR} zq_outcome_t;

  function automatic zq_outcome_t zq_outcome();
    real lowest = 1e30;
    real highest = 0.0;
    real ohms;
    for (int code = 1; code < 63; code++) begin
      ohms = u_model.leg_ohms[0][2 * code];
      if (ohms < lowest) lowest = ohms;
      if (ohms > highest) highest = ohms;
    end
    ohms = u_model.zq_ohms;
    if (ohms < lowest * (1.0 - ZQ_MARGIN) || ohms > highest * (1.0 + ZQ_MARGIN)) return ZQ_FAILS;
    if (ohms > lowest * (1.0 + ZQ_MARGIN) && ohms < highest * (1.0 - ZQ_MARGIN)) return ZQ_PASSES;
    return ZQ_UNCLEAR;
  endfunction

  function automatic void expect_before_training();
    zq_outcome_t zq = zq_outcome();
    if (zq == ZQ_UNCLEAR)
      check(0, $sformatf("zq_resistor %.1f ohm is too near the end of the replica range to judge", u_model.zq_ohms));
    expect_zq_fail = zq == ZQ_FAILS;
    expect_margin_fail = !expect_zq_fail && u_model.eye_closed;
    allow_margin_fail = u_model.missing_dqs[0] || u_model.missing_dqs[1];
    for (int n = 0; n < 16; n++)
      dq_dead[n] = u_model.stuck_low[n] || u_model.stuck_high[n] || u_model.missing_dqs[n / 8];
  endfunction

  // Slicers: a slicer whose null lies beyond the trim reach at the trained baseline must be flagged
  function automatic void expect_after_training();
    int b;
    real need, low, high, step;
    for (int n = 0; n < 16; n++)
      for (int parity = 0; parity < 2; parity++) begin
        b = n / 8;
        if (dq_dead[n]) begin
          slicer_expect[n][parity] = FLAGGED;
          continue;
        end
        slicer_middle[n][parity] = u_model.eye_middle(n, parity);
        need = slicer_middle[n][parity] - u_model.vref_level[vref_code[b]] - u_model.offset[n][parity];
        slicer_need[n][parity] = need;
        low = u_model.trim_shift[parity][0];
        high = u_model.trim_shift[parity][30];
        step = (high - low) / 30.0;
        if (need > high + step || need < low - step) slicer_expect[n][parity] = FLAGGED;
        else if (need < high - step && need > low + step) slicer_expect[n][parity] = TRAINED;
        else slicer_expect[n][parity] = EITHER;
      end
  endfunction

  function automatic bit dq_good(int n);
    return n >= 0 && n < 16 && slicer_expect[n][0] == TRAINED && slicer_expect[n][1] == TRAINED;
  endfunction

  function automatic bit byte_good(int b);
    for (int n = 8 * b; n < 8 * b + 8; n++)
      if (dq_good(n)) return 1;
    return 0;
  endfunction

  // Status and results

  logic [15:0] status, slip;
  logic [2:0] flags [16][2];

  task automatic wait_for_sequencer(string run, output bit finished);
    int words = 8;
    finished = 0;
    repeat (8) @(posedge clk_word);
    while (words < TRAIN_LIMIT) begin
      read_register(ADDR_STATUS, status);
      words += 3;
      if (status[1] || status[2]) begin
        finished = 1;
        $display("logic_tb: %s ended after %0d word clocks, done %0d, fail %0d, step %0d, cause %0d",
                 run, words, status[1], status[2], status[6:4], status[9:8]);
        return;
      end
      repeat (13) @(posedge clk_word);
      words += 13;
    end
  endtask

  task automatic read_results();
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] data;
    /* verilator lint_on UNUSEDSIGNAL */
    string names, side;
    for (int n = 0; n < 16; n++) begin
      read_register(ADDR_FLAGS + 8'(n), data);
      flags[n][0] = data[2:0];
      flags[n][1] = data[10:8];
    end
    for (int n = 0; n < 16; n++)
      for (int parity = 0; parity < 2; parity++)
        if (flags[n][parity] != 3'b000) begin
          names = "";
          if (flags[n][parity][FLAG_NEVER]) names = {names, " never-opened"};
          if (flags[n][parity][FLAG_REACH]) names = {names, " beyond-reach"};
          if (flags[n][parity][FLAG_CLIP]) names = {names, " clipped"};
          side = parity == 1 ? "odd" : "even";
          $display("logic_tb: DQ %0d %s slicer flags:%s", n, side, names);
        end
    read_register(ADDR_SLIP, slip);
    $display("logic_tb: Vref codes %0d and %0d, DQS %0d/%0d and %0d/%0d, slips %0d and %0d, ZQ %0d and %0d",
             vref_code[0], vref_code[1], dqs_coarse[0], dqs_fine[0], dqs_coarse[1], dqs_fine[1], slip[3:0], slip[7:4],
             pu_code, pd_code);
  endtask

  // ZQ codes: one leg at the found codes against the resistor, and the pull-down against the pull-up
  task automatic check_zq_codes();
    real up = u_model.leg_ohms[0][pu_code];
    real down = u_model.leg_ohms[1][pd_code];
    check(magnitude(up / u_model.zq_ohms - 1.0) <= 0.05,
          $sformatf("pull-up leg %.1f ohm at code %0d against %.1f ohm", up, pu_code, u_model.zq_ohms));
    check(magnitude(down / up - 1.0) <= 0.05,
          $sformatf("pull-down leg %.1f ohm at code %0d against the pull-up's %.1f ohm", down, pd_code, up));
  endtask

  // Error counts of the logic's own check run at the trained codes
  task automatic check_counters();
    bit finished;
    logic [15:0] data;
    logic [7:0] count;
    real margin;
    string side;
    write_register(ADDR_CTRL, 16'h0002);
    wait_for_sequencer("check run", finished);
    check(finished && status[1] && !status[2], $sformatf("check run did not finish cleanly (status %h)", status));
    for (int n = 0; n < 16; n++) begin
      read_register(ADDR_ERRORS + 8'(n), data);
      for (int parity = 0; parity < 2; parity++) begin
        count = parity == 1 ? data[15:8] : data[7:0];
        side = parity == 1 ? "odd" : "even";
        if (count != 8'd0) $display("logic_tb: DQ %0d %s slicer: %0d errors in the check run", n, side, count);
        if (slicer_expect[n][parity] == TRAINED)
          check(count == 8'd0, $sformatf("DQ %0d %s slicer: %0d errors in the logic's check run", n, side, count));

        // A threshold six noise sigmas outside the noise-free eye errs on some pattern, and every
        // pattern comes round in a check run, so the slicer's own count must not read 0
        if (slicer_expect[n][parity] == FLAGGED && !u_model.missing_dqs[n / 8]) begin
          margin = u_model.eye_margin(n, parity);
          if (margin < -6.0 * u_model.noise_sigma)
            check(count != 8'd0, $sformatf("DQ %0d %s slicer: no errors in the logic's check run, its threshold %.1f mV outside its eye",
                                           n, side, -margin * 1e3));
        end
      end
    end
  endtask

  // Codes and flags of every slicer
  task automatic check_slicers();
    string side;
    real level, error, tolerance, even_odd;
    bit bad, odd;
    int trim;
    for (int n = 0; n < 16; n++)
      for (int parity = 0; parity < 2; parity++) begin
        odd = parity == 1;
        side = odd ? "odd" : "even";
        trim = trim_value(odd ? trim_odd[n] : trim_even[n]);
        bad = flags[n][parity][FLAG_NEVER] || flags[n][parity][FLAG_REACH];
        case (slicer_expect[n][parity])
          FLAGGED: check(bad, $sformatf("DQ %0d %s slicer not flagged (flags %b, trim %0d, its null %.1f mV of trim away, reach %.1f to %.1f mV)",
                                        n, side, flags[n][parity], trim, slicer_need[n][parity] * 1e3,
                                        u_model.trim_shift[parity][0] * 1e3, u_model.trim_shift[parity][30] * 1e3));
          TRAINED: begin
            check(!bad, $sformatf("DQ %0d %s slicer flagged (flags %b)", n, side, flags[n][parity]));
            level = u_model.threshold(n, parity);
            error = level - slicer_middle[n][parity];
            tolerance = trim_step(odd, trim);

            // Opposite even and odd offsets must each be trimmed out, so the Vref step is no excuse there
            even_odd = u_model.offset[n][0] * u_model.offset[n][1];
            if (!(u_model.offset_given[n][0] && u_model.offset_given[n][1] && even_odd < 0.0)) begin
              if (vref_step(int'(vref_code[n / 8])) > tolerance) tolerance = vref_step(int'(vref_code[n / 8]));
            end
            check(magnitude(error) <= tolerance + 1e-6,
                  $sformatf("DQ %0d %s threshold %.1f mV from its eye middle %.1f mV, allowed %.1f mV (vref %0d, trim %0d)",
                            n, side, error * 1e3, slicer_middle[n][parity] * 1e3, tolerance * 1e3,
                            vref_code[n / 8], trim));
          end
          default: ;
        endcase
      end
  endtask

  // Centre of a slicer's Vref window at trim 0, the window clipped to the ends of the DAC
  function automatic real window_centre(int n, int parity);
    real top, bottom;
    u_model.run_eye(n, parity);
    top = u_model.lowest_one - u_model.offset[n][parity];
    bottom = u_model.highest_zero - u_model.offset[n][parity];
    if (top > u_model.vref_level[63]) top = u_model.vref_level[63];
    if (bottom < u_model.vref_level[0]) bottom = u_model.vref_level[0];
    return 0.5 * (top + bottom);
  endfunction

  // Baseline of each byte: median of its trained slicers' window centres
  task automatic check_baselines();
    real centres [16];
    real centre, median, level, tolerance;
    int count, slot;
    for (int b = 0; b < 2; b++) begin
      count = 0;

      // Insert each centre in order
      for (int n = 8 * b; n < 8 * b + 8; n++)
        for (int parity = 0; parity < 2; parity++)
          if (slicer_expect[n][parity] == TRAINED) begin
            centre = window_centre(n, parity);
            slot = count;
            while (slot > 0 && centres[slot - 1] > centre) begin
              centres[slot] = centres[slot - 1];
              slot--;
            end
            centres[slot] = centre;
            count++;
          end
      if (count == 0) continue;
      median = (count % 2 == 1) ? centres[count / 2] : 0.5 * (centres[count / 2 - 1] + centres[count / 2]);
      level = u_model.vref_level[vref_code[b]];

      // One code of quantisation, and 2 mV for an even count and the last DQS pass
      tolerance = vref_step(int'(vref_code[b])) + 0.002;
      check(magnitude(level - median) <= tolerance,
            $sformatf("byte %0d Vref %.1f mV (code %0d), median of its trained slicers %.1f mV", b, level * 1e3,
                      vref_code[b], median * 1e3));
    end
  endtask

  // PRBS7 on every good DQ at rx_word, by the recurrence over the joined words
  task automatic check_prbs();
    logic [22:0] line [16];
    int errors [16];
    int words = 0;
    int waited = 0;
    int good = 0;
    logic [15:0] word;
    logic [22:0] joined;
    foreach (errors[n]) errors[n] = 0;
    while (words < PRBS_WORDS && waited < 8 * PRBS_WORDS) begin
      @(posedge clk_word);
      waited++;
      if (rx_valid !== 1'b1) continue;
      for (int n = 0; n < 16; n++) begin
        word = rx_word[n];
        joined = {word, line[n][22:16]};
        line[n] = joined;
        if (words == 0) begin
          if (word[6:0] == 7'd0) errors[n]++;
          for (int i = 7; i < 16; i++) errors[n] += int'(word[i] != (word[i - 7] ^ word[i - 6]));
        end else begin
          for (int i = 7; i < 23; i++) errors[n] += int'(joined[i] != (joined[i - 7] ^ joined[i - 6]));
        end
      end
      words++;
    end
    check(words == PRBS_WORDS, $sformatf("%0d of %0d PRBS words valid within %0d word clocks", words, PRBS_WORDS, waited));
    for (int n = 0; n < 16; n++)
      if (dq_good(n)) begin
        good++;
        check(errors[n] == 0, $sformatf("DQ %0d: %0d PRBS7 errors in %0d bits after training", n, errors[n], 16 * words));
      end
    $display("logic_tb: PRBS7 read back on %0d DQs, %0d bits each", good, 16 * words);
  endtask

  // User words

  function automatic logic [15:0] user_word(int epoch, int n);
    logic [31:0] x = 32'h9E37_79B9 * (32'(epoch) * 32'd17 + 32'(n) + 32'd1);
    return x[31:16] ^ x[15:0];
  endfunction

  // The model draws a line's user word at the first bit of that word, and each byte draws its own
  // lines. Words change only while the lines of both bytes are inside one DRAM word, so the two
  // bytes carry the same words.
  int user_epoch;
  bit user_running;

  function automatic bit between_words();
    int line, position, word;
    int common = -1;
    for (int b = 0; b < 2; b++) begin
      if (!byte_good(b)) continue;
      line = u_model.next_bit[8 * b];
      position = line % 16;
      word = line / 16;
      if (position < 2 || position > 13 || (common >= 0 && word != common)) return 0;
      common = word;
    end
    return 1;
  endfunction

  // Look once a UI, because the word clock keeps the same phase to the DRAM words
  task automatic drive_user_words();
    int hold = 0;
    user_epoch = 0;
    for (int n = 0; n < 16; n++) dram_user_word[n] = user_word(0, n);
    while (user_running) begin
      #125;
      hold++;
      if (hold >= 16 * USER_HOLD && between_words()) begin
        hold = 0;
        user_epoch++;
        for (int n = 0; n < 16; n++) dram_user_word[n] = user_word(user_epoch, n);
      end
    end
  endtask

  task automatic check_user_words();
    int last_epoch = -1;
    int words = 0;
    int waited = 0;
    int wrong [16];
    int split = 0;
    int epochs = 0;
    int matched, agreed;
    foreach (wrong[n]) wrong[n] = 0;
    if (!byte_good(0) && !byte_good(1)) return;

    // Drop the words still in flight, then compare
    repeat (24) @(posedge clk_word);
    while (words < USER_WORDS && waited < 4 * USER_WORDS) begin
      @(posedge clk_word);
      waited++;
      if (rx_valid !== 1'b1) continue;
      words++;
      agreed = -2;
      for (int n = 0; n < 16; n++) begin
        if (!dq_good(n)) continue;
        matched = -1;
        for (int epoch = user_epoch; epoch >= 0 && epoch >= user_epoch - 4; epoch--)
          if (rx_word[n] == user_word(epoch, n)) matched = epoch;
        if (matched < 0) wrong[n]++;
        if (agreed == -2) agreed = matched;
        else if (agreed != matched) agreed = -1;
      end
      if (agreed == -1) split++;
      if (agreed >= 0 && agreed != last_epoch) begin
        epochs++;
        last_epoch = agreed;
      end
    end

    check(words == USER_WORDS, $sformatf("%0d of %0d user words valid within %0d word clocks", words, USER_WORDS, waited));
    for (int n = 0; n < 16; n++)
      if (dq_good(n))
        check(wrong[n] == 0, $sformatf("DQ %0d: %0d of %0d user words not as sent (last %h, sent %h, slip %h)", n,
                                       wrong[n], words, rx_word[n], user_word(user_epoch, n), slip));
    check(split == 0, $sformatf("the DQs disagree on the user word in %0d of %0d words", split, words));
    check(epochs >= 4, $sformatf("only %0d user word changes seen at rx_word", epochs));
    $display("logic_tb: %0d user words read back, %0d changes of word", words, epochs);
  endtask

  // Count checker starts that follow a DQS code change with no FIFO flush between them
  int dqs_changes, unflushed_starts;

  initial begin
    bit flush_pending;
    logic [17:0] last_dqs;
    flush_pending = 0;
    last_dqs = '0;
    dqs_changes = 0;
    unflushed_starts = 0;
    forever begin
      @(posedge clk_word);
      if ({dqs_coarse, dqs_fine} != last_dqs) begin
        dqs_changes++;
        flush_pending = 1;
      end
      last_dqs = {dqs_coarse, dqs_fine};
      if (u_logic.flush) flush_pending = 0;
      if (u_logic.check_go && flush_pending) unflushed_starts++;
    end
  end

  // Train, then judge the outcome the case asks for
  task automatic run_case();
    bit finished;
    write_register(ADDR_CTRL, 16'h0001);
    wait_for_sequencer("training", finished);
    check(finished, $sformatf("training neither done nor failed within %0d word clocks (step %0d)", TRAIN_LIMIT,
                              status[6:4]));
    if (!finished) return;
    check(unflushed_starts == 0, $sformatf("%0d checker starts after a DQS code change without a flush, of %0d changes",
                                           unflushed_starts, dqs_changes));
    $display("logic_tb: %0d DQS code changes, %0d checker starts without a flush after one", dqs_changes,
             unflushed_starts);

    // Failures the case asks for
    if (expect_zq_fail) begin
      check(status[2] && !status[1], "ZQ out of range did not fail training");
      check(status[9:8] == CAUSE_SEARCH && status[6:4] == STEP_ZQ,
            $sformatf("ZQ failure reported as cause %0d at step %0d", status[9:8], status[6:4]));
      return;
    end
    if (expect_margin_fail) begin
      check(status[2] && !status[1], "closed eye did not fail training");
      check(status[9:8] == CAUSE_MARGIN, $sformatf("closed eye failed with cause %0d at step %0d, not a margin check",
                                                   status[9:8], status[6:4]));
      return;
    end
    if (allow_margin_fail && status[2]) begin
      check(status[9:8] == CAUSE_MARGIN || status[9:8] == CAUSE_TIMEOUT,
            $sformatf("missing DQS failed with cause %0d at step %0d", status[9:8], status[6:4]));
      $display("logic_tb: missing DQS failed training, cause %0d at step %0d", status[9:8], status[6:4]);
      return;
    end

    // Training that must succeed
    check(status[1] && !status[2], $sformatf("training failed, cause %0d at step %0d", status[9:8], status[6:4]));
    if (!status[1]) return;
    expect_after_training();
    read_results();
    check_slicers();
    check_baselines();
    check_zq_codes();
    check_counters();

    // PRBS7 from the bench DRAM
    bench_prbs = 1;
    repeat (24) @(posedge clk_word);
    check_prbs();
    bench_prbs = 0;

    // User words after the bytes are aligned
    user_running = 1;
    fork
      drive_user_words();
    join_none
    check_user_words();
    user_running = 0;
  endtask

  initial begin
    string case_path;
    user_running = 0;
    if (!$value$plusargs("case=%s", case_path)) case_path = "(none)";
    $display("logic_tb: case %s", case_path);

    // Reset the PHY, then the logic
    reset_phy();
    repeat (20) @(posedge clk_1g);
    rst_n = 1'b1;
    repeat (16) @(posedge clk_1g);
    check(u_model.loaded, "model tables not loaded");
    expect_before_training();

    run_case();
    finish();
  end

  // Stop a run whose clocks or handshakes have stalled
  initial begin
    #(WATCHDOG_PS);
    check(0, $sformatf("run still going after %.0f us of simulated time", WATCHDOG_PS / 1e6));
    finish();
  end

endmodule
