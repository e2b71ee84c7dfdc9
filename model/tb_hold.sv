// Held codes on the model
`timescale 1ps/1ps

module tb_hold;
  import phy_pkg::*;

  // Words compared on every DQ (+words=N)
  localparam int WORDS = 4096;
  localparam int MAX_WORDS = 16384;

  // Word clocks allowed for both read FIFOs to start, and skipped once they run
  localparam int START_LIMIT = 256;
  localparam int SKIPPED_WORDS = 16;

  // Word clock period (ps)
  localparam int WORD_PS = 2000;

  // Each DQ's stream is placed on the PRBS7 sequence over its first periods
  localparam int PERIOD = 127;
  localparam int PLACE_PERIODS = 16;

  `include "phy_harness.svh"

  // Code registers, each given once in the codes file
  localparam int REGISTERS = 21;

  logic [7:0]  address [REGISTERS];
  logic [15:0] fields [REGISTERS];
  logic [15:0] held [REGISTERS];
  bit          given [REGISTERS];

  function automatic void list_registers();
    address[0] = ADDR_VREF;
    fields[0] = 16'h3F3F;
    address[1] = ADDR_DQS0;
    fields[1] = 16'h037F;
    address[2] = ADDR_DQS1;
    fields[2] = 16'h037F;
    address[3] = ADDR_ZQ;
    fields[3] = 16'h7F7F;
    address[4] = ADDR_SLIP;
    fields[4] = 16'h03FF;
    for (int n = 0; n < 16; n++) begin
      address[5 + n] = ADDR_TRIM + 8'(n);
      fields[5 + n] = 16'h1F1F;
    end
    foreach (given[i]) given[i] = 0;
  endfunction

  function automatic int slot_of(logic [7:0] where);
    for (int i = 0; i < REGISTERS; i++)
      if (address[i] == where) return i;
    return -1;
  endfunction

  // Value of a word of hex digits, or -1 when it is not exactly DIGITS of them
  function automatic int hex_value(string word, int digits);
    byte character;
    if (word.len() != digits) return -1;
    for (int i = 0; i < digits; i++) begin
      character = word[i];
      if (!((character >= "0" && character <= "9") || (character >= "a" && character <= "f")
            || (character >= "A" && character <= "F"))) return -1;
    end
    return word.atohex();
  endfunction

  // Words of a line, split at blanks
  function automatic void split(string line, ref string words [$]);
    int start = -1;
    byte character;
    words.delete();
    for (int i = 0; i <= line.len(); i++) begin
      character = (i < line.len()) ? line[i] : 8'h20;
      if (character == " " || character == 8'h09 || character == 8'h0A || character == 8'h0D) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  // Codes file: one register a line, address and value in hex, '#' starts a comment line
  task automatic read_codes(string path);
    int file, slot, number, where, value;
    string line;
    string words [$];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tb_hold: cannot open the codes file %s", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      split(line, words);
      if (words.size() == 0 || words[0][0] == "#") continue;
      where = (words.size() == 2) ? hex_value(words[0], 2) : -1;
      value = (words.size() == 2) ? hex_value(words[1], 4) : -1;
      if (where < 0 || value < 0)
        $fatal(1, "tb_hold: %s:%0d is not a 2-digit address and a 4-digit value in hex: %s", path, number, line);
      slot = slot_of(8'(where));
      if (slot < 0) $fatal(1, "tb_hold: %s:%0d: %02h is not a code register", path, number, where);
      if (given[slot]) $fatal(1, "tb_hold: %s:%0d: register %02h is given twice", path, number, where);
      if ((16'(value) & ~fields[slot]) != 16'h0)
        $fatal(1, "tb_hold: %s:%0d: %04h sets bits outside the fields of register %02h", path, number, value, where);
      given[slot] = 1;
      held[slot] = 16'(value);
    end
    $fclose(file);
    for (int i = 0; i < REGISTERS; i++)
      if (!given[i]) $fatal(1, "tb_hold: %s gives no register %02h", path, address[i]);
  endtask

  // PRBS7 of the model's lines, one period
  bit expected [PERIOD];

  function automatic void fill_sequence();
    logic [6:0] state = 7'h7F;
    for (int i = 0; i < PERIOD; i++) begin
      expected[i] = state[6] ^ state[5];
      state = {state[5:0], expected[i]};
    end
  endfunction

  // Words seen at rx_word, first bit in bit 0
  logic [15:0] captured [16][MAX_WORDS];

  // DQ arguments index 16 lines, so their upper bits go unread
  /* verilator lint_off UNUSEDSIGNAL */

  function automatic bit captured_bit(int n, int i);
    return captured[n][i / 16][i % 16];
  endfunction

  function automatic int mismatches(int n, int phase, int bits);
    int count = 0;
    for (int i = 0; i < bits; i++) count += int'(captured_bit(n, i) != expected[(phase + i) % PERIOD]);
    return count;
  endfunction

  // Phase of the sequence nearest DQ n's first periods
  function automatic int place(int n);
    int best = 0;
    int fewest = PLACE_PERIODS * PERIOD + 1;
    int count;
    for (int phase = 0; phase < PERIOD; phase++) begin
      count = mismatches(n, phase, PLACE_PERIODS * PERIOD);
      if (count < fewest) begin
        fewest = count;
        best = phase;
      end
    end
    return best;
  endfunction

  /* verilator lint_on UNUSEDSIGNAL */

  initial begin
    string path;
    int words, waited, phase, errors, total;
    longint first;
    logic [15:0] value;

    if (!$value$plusargs("codes=%s", path)) $fatal(1, "tb_hold: no codes file (+codes=PATH)");
    words = WORDS;
    void'($value$plusargs("words=%d", words));
    if (words * 16 < PLACE_PERIODS * PERIOD || words > MAX_WORDS)
      $fatal(1, "tb_hold: +words=%0d is outside %0d to %0d", words, (PLACE_PERIODS * PERIOD + 15) / 16, MAX_WORDS);
    list_registers();
    read_codes(path);
    fill_sequence();

    // Hold the read path in reset while the codes load, so that the FIFOs start on the held DQS codes
    hold_reset();
    phy_rst_n = 1'b0;
    tx_word = '0;
    dram_user_word = '0;
    bench_prbs = 1'b1;
    #20_000;
    rst_n = 1'b1;
    repeat (8) @(posedge clk_word);

    // Load the codes and read them back
    for (int i = 0; i < REGISTERS; i++) write_register(address[i], held[i]);
    for (int i = 0; i < REGISTERS; i++) begin
      read_register(address[i], value);
      if (value != held[i]) $fatal(1, "tb_hold: register %02h reads %04h after %04h was written", address[i], value, held[i]);
    end
    $display("tb_hold: codes from %s, vref %04h, dqs %04h %04h, zq %04h, slip %04h", path, held[0], held[1], held[2],
             held[3], held[4]);

    // Start the read path
    phy_rst_n = 1'b1;
    waited = 0;
    while (u_logic.fifo_running !== 2'b11 && waited < START_LIMIT) begin
      @(posedge clk_word);
      waited++;
    end
    if (u_logic.fifo_running !== 2'b11) $fatal(1, "tb_hold: the read FIFOs did not start within %0d word clocks", START_LIMIT);
    repeat (SKIPPED_WORDS) @(posedge clk_word);

    // Capture the DRAM's PRBS7 on every DQ. The word clocks fall at the same times in every run, so the
    // first word's number gives each stream's phase from time zero.
    for (int w = 0; w < words; w++) begin
      @(posedge clk_word);
      if (w == 0) first = longint'($time) / longint'(WORD_PS);
      for (int n = 0; n < 16; n++) captured[n][w] = rx_word[n];
    end

    // Count bit errors against the sequence at each DQ's own phase. The logic's own checker counts
    // 16 words into 8-bit saturating counters, too few for this run.
    total = 0;
    for (int n = 0; n < 16; n++) begin
      phase = place(n);
      errors = mismatches(n, phase, 16 * words);
      total += errors;
      phase = int'(((longint'(phase) - 16 * first) % longint'(PERIOD) + longint'(PERIOD)) % longint'(PERIOD));
      $display("tb_hold: dq=%0d errors=%0d bits=%0d phase=%0d", n, errors, 16 * words, phase);
    end
    $display("tb_hold: errors=%0d bits=%0d words=%0d", total, 256 * words, words);
    $finish;
  end

endmodule
