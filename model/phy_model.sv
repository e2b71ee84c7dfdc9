// Real-number model of the two-byte PHY
//
// Case file keys. A case file has the table file's syntax (one key a line, '#' starts a comment,
// SI units), and every key may appear once unless marked as repeatable. n is a DQ (0 to 15) and b a
// byte (0 or 1).
//
// | Key | Values | Effect |
// |---|---|---|
// | stuck_low | n | DQ n's pad sits at 0 V (repeatable) |
// | stuck_high | n | DQ n's pad sits at VDDQ (repeatable) |
// | missing_dqs | b | byte b gets no DQS: no decisions, rclk[b] and its words stay low (repeatable) |
// | dqs_skew | b seconds | moves byte b's sampling instants later by the skew (repeatable) |
// | offset_even, offset_odd | n volts | input-referred offset of DQ n's even or odd slicer at trim 0 (repeatable) |
// | word_offset | b decisions | byte b's word boundary, 0, 2, 4 or 6 decisions (repeatable) |
// | eye_asymmetry | fraction | every pad excursion above the middle of the levels shrinks by the fraction |
// | eye_closed | 0 or 1 | adds noise of a quarter of the swing (sigma) to every decision |
// | zq_resistor | ohm | replaces the table's ZQ resistor |
// | zq_offset | volts | replaces the table's ZQ comparator offset |
// | noise | volts | replaces the table's receiver noise sigma |
// | jitter | seconds | replaces the table's sampling jitter sigma |
// | seed | integer | mixed into the noise and jitter seeds (the offsets and word boundaries keep theirs) |
//
// DQ n's aggressors are DQ n-1 (pulse_aggressor1) and DQ n+1 (pulse_aggressor2) of its byte. At the
// ends of a byte the missing neighbour is an outside line that always sends PRBS7 of its own start
// state, so DQ0 sees 0x1B and 0x66 (DQ1) as the read lane does.
//
// The start of a bit at the pad is where the victim's step response, built from its pulse response,
// first crosses the middle of the swing. The even and odd sample tables are referred to that instant, and
// the even slicer decides the bits launched with the rising DQS edge.

`timescale 1ps/1ps

module phy_model #(parameter string TABLES = "", parameter string CASE = "") (
  // toward the logic
  output logic              clk_1g,
  output logic [1:0]        rclk,
  output logic [15:0][7:0]  rd_data,
  input  logic [15:0][7:0]  wr_data,
  input  logic              drv_en, odt_en,
  input  logic [1:0][5:0]   vref_code,
  input  logic [15:0][4:0]  trim_even, trim_odd,
  input  logic [1:0][1:0]   dqs_coarse,
  input  logic [1:0][6:0]   dqs_fine,
  input  logic [6:0]        pu_code, pd_code,
  input  logic              zq_clk, zq_swap,
  input  logic [6:0]        zq_pu_code, zq_pd_code,
  output logic              zq_comp_pu, zq_comp_pd,
  // bench side
  input  logic              phy_rst_n,
  input  logic [1:0]        dram_pattern,
  input  logic [15:0][15:0] dram_user_word
);

  localparam int NDQ = 16;
  localparam int HISTORY = 1024;
  localparam int MAX_POINTS = 16384;

  // Bit lines: 16 DQs, then the outside lines at the left and right end of each byte
  localparam int LINES = NDQ + 4;

  // Deserialiser timing: rclk rises LATENCY after the word's last decision, the word follows CLK_TO_Q later
  localparam real LATENCY_PS = 100.0;
  localparam real CLK_TO_Q_PS = 20.0;
  localparam real ZQ_DELAY_PS = 50.0;

  // PRBS7 start states of the DQs and the outside lines
  function automatic logic [6:0] start_state(int line);
    case (line)
      0: return 7'h7F;
      1: return 7'h66;
      2: return 7'h35;
      3: return 7'h4A;
      4: return 7'h19;
      5: return 7'h52;
      6: return 7'h2C;
      7: return 7'h71;
      8: return 7'h0D;
      9: return 7'h5E;
      10: return 7'h23;
      11: return 7'h48;
      12: return 7'h3C;
      13: return 7'h61;
      14: return 7'h17;
      15: return 7'h6B;
      16: return 7'h1B;
      17: return 7'h0F;
      18: return 7'h55;
      default: return 7'h2A;
    endcase
  endfunction

  // Random streams: noise per byte, jitter per byte, set-up draws
  localparam int NOISE = 0;
  localparam int JITTER = 2;
  localparam int SETUP = 4;

  function automatic logic [63:0] seed_of(int stream);
    case (stream)
      0: return 64'h9E37_79B9_7F4A_7C15;
      1: return 64'hBF58_476D_1CE4_E5B9;
      2: return 64'h94D0_49BB_1331_11EB;
      3: return 64'hD6E8_FEB8_6659_FD93;
      default: return 64'hA076_1D64_78BD_642F;
    endcase
  endfunction

  // Table values, times in ps
  string corner;
  real vdd, ui_ps, pad_low, pad_high, step_ps;
  real response [3][MAX_POINTS];
  int  points [3];
  int  response_ui;
  real vref_level [64];
  real trim_shift [2][31];
  real table_offset [2];
  real offset_sigma;
  real sample_ps [2][4][128];
  real flip_ps [2];
  real leg_ohms [2][128];
  real zq_ohms, zq_offset, noise_sigma, jitter_ps;

  // Case values
  bit  stuck_low [NDQ];
  bit  stuck_high [NDQ];
  bit  missing_dqs [2];
  real skew_ps [2];
  real offset [NDQ][2];
  bit  offset_given [NDQ][2];
  int  word_offset [2];
  bit  word_offset_given [2];
  real asymmetry;
  bit  eye_closed;
  int  seed;

  // Derived values
  real delay_ps;
  int  taps;
  bit  loaded;

  // Reader state
  string words [$];
  string source;
  int    line_number;
  int    seen [40];

  // Live bit lines and the pattern runs used by the eye functions. A byte's line bits are kept as weights of
  // 0.0 and 1.0, the lines of one bit side by side: the left outside line, the byte's DQs, the right one.
  localparam int SPAN = 10;
  real        history [2][HISTORY][SPAN];
  int         next_bit [LINES];
  logic [6:0] lfsr [LINES];
  logic [1:0] word_pattern [NDQ];
  logic [15:0] word_user [NDQ];
  bit         run_bits [3][HISTORY];
  logic [63:0] rng [5];

  // Sampling phase caches of the bytes
  localparam int MAX_TAPS = HISTORY / 2;
  real tap [2][2][3][MAX_TAPS];
  real slope [2][2][3][MAX_TAPS];
  real cached_instant [2][2];
  int  cached_lead [2][2];

  // Eye of the last pattern run
  real lowest_one, highest_zero;

  // Integer arguments index small arrays, so their upper bits go unread
  /* verilator lint_off UNUSEDSIGNAL */

  // Text helpers

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_integer(string text);
    int i = 0;
    if (text.len() > 0 && (text[0] == "+" || text[0] == "-")) i = 1;
    if (i >= text.len()) return 0;
    for (; i < text.len(); i++)
      if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

  function automatic bit is_real(string text);
    int i = 0;
    int digits = 0;
    int length = text.len();
    if (i < length && (text[i] == "+" || text[i] == "-")) i++;
    while (i < length && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < length && text[i] == ".") begin
      i++;
      while (i < length && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < length && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < length && (text[i] == "+" || text[i] == "-")) i++;
      if (i >= length || !is_digit(text[i])) return 0;
      while (i < length && is_digit(text[i])) i++;
    end
    return i == length;
  endfunction

  // Split a line into words, dropping a comment
  function automatic void split(string line);
    int start = -1;
    byte character;
    words.delete();
    for (int i = 0; i <= line.len(); i++) begin
      character = (i < line.len()) ? line[i] : 8'h0A;
      if (character == "#") character = 8'h0A;
      if (character == " " || character == 8'h09 || character == 8'h0A || character == 8'h0D) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
        if (i < line.len() && line[i] == "#") break;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  function automatic void expect_values(int count);
    if (words.size() != count + 1)
      $fatal(1, "%s:%0d: %s takes %0d values, the line has %0d", source, line_number, words[0], count,
             words.size() - 1);
  endfunction

  function automatic real value(int index);
    if (!is_real(words[index]))
      $fatal(1, "%s:%0d: '%s' is not a number", source, line_number, words[index]);
    return words[index].atoreal();
  endfunction

  function automatic int whole(int index, int low, int high);
    int result;
    if (!is_integer(words[index]))
      $fatal(1, "%s:%0d: '%s' is not an integer", source, line_number, words[index]);
    result = words[index].atoi();
    if (result < low || result > high)
      $fatal(1, "%s:%0d: %0d is outside %0d to %0d", source, line_number, result, low, high);
    return result;
  endfunction

  function automatic real scalar();
    expect_values(1);
    return value(1);
  endfunction

  function automatic void once(int slot);
    if (seen[slot] != 0) $fatal(1, "%s:%0d: %s is given twice", source, line_number, words[0]);
    seen[slot] = 1;
  endfunction

  // Table file

  function automatic void read_response(int which);
    int count;
    if (words.size() < 2) $fatal(1, "%s:%0d: %s has no point count", source, line_number, words[0]);
    count = whole(1, 2, MAX_POINTS);
    expect_values(count + 1);
    points[which] = count;
    for (int i = 0; i < count; i++) response[which][i] = value(i + 2);
  endfunction

  localparam int TABLE_KEYS = 26;

  function automatic string table_key(int slot);
    string names [TABLE_KEYS] = '{"corner", "vdd", "ui", "pad_low", "pad_high", "pulse_step", "pulse_victim",
      "pulse_aggressor1", "pulse_aggressor2", "vref", "trim_even", "trim_odd", "offset_even", "offset_odd",
      "offset_sigma", "sample_even", "sample_odd", "flip_even", "flip_odd", "leg_pu", "leg_pd", "zq_resistor",
      "zq_offset", "noise", "jitter", "response_ui"};
    return names[slot];
  endfunction

  function automatic int table_slot(string key);
    for (int i = 0; i < TABLE_KEYS; i++)
      if (key == table_key(i)) return i;
    return -1;
  endfunction

  // Seen slots follow the key list, and each sample table's four tap lines take four slots after it
  function automatic int tap_slot(int parity, int coarse);
    return TABLE_KEYS + 4 * parity + coarse;
  endfunction

  function automatic void table_line(string key);
    int slot = table_slot(key);
    int coarse;
    if (slot < 0) $fatal(1, "%s:%0d: unknown key '%s'", source, line_number, key);
    if (slot != 15 && slot != 16) once(slot);
    case (slot)
      0: begin
        expect_values(1);
        corner = words[1];
      end
      1: vdd = scalar();
      2: ui_ps = scalar() * 1e12;
      3: pad_low = scalar();
      4: pad_high = scalar();
      5: step_ps = scalar() * 1e12;
      6, 7, 8: read_response(slot - 6);
      9: begin
        expect_values(64);
        for (int i = 0; i < 64; i++) vref_level[i] = value(i + 1);
      end
      10, 11: begin
        expect_values(31);
        for (int i = 0; i < 31; i++) trim_shift[slot - 10][i] = value(i + 1);
      end
      12, 13: table_offset[slot - 12] = scalar();
      14: offset_sigma = scalar();
      15, 16: begin
        if (words.size() < 2) $fatal(1, "%s:%0d: %s has no coarse tap", source, line_number, key);
        coarse = whole(1, 0, 3);
        once(tap_slot(slot - 15, coarse));
        expect_values(129);
        for (int i = 0; i < 128; i++) sample_ps[slot - 15][coarse][i] = value(i + 2) * 1e12;
      end
      17, 18: flip_ps[slot - 17] = scalar() * 1e12;
      19, 20: begin
        expect_values(128);
        for (int i = 0; i < 128; i++) leg_ohms[slot - 19][i] = value(i + 1);
      end
      21: zq_ohms = scalar();
      22: zq_offset = scalar();
      23: noise_sigma = scalar();
      24: jitter_ps = scalar() * 1e12;
      default: begin
        expect_values(1);
        response_ui = whole(1, 1, MAX_TAPS - 2);
      end
    endcase
  endfunction

  // Case file

  function automatic int case_slot(string key);
    string names [14] = '{"stuck_low", "stuck_high", "missing_dqs", "dqs_skew", "offset_even", "offset_odd",
      "word_offset", "eye_asymmetry", "eye_closed", "zq_resistor", "zq_offset", "noise", "jitter", "seed"};
    for (int i = 0; i < 14; i++)
      if (key == names[i]) return i;
    return -1;
  endfunction

  // Keys from eye_asymmetry on are given once
  function automatic void case_line(string key);
    int slot = case_slot(key);
    int index;
    if (slot < 0) $fatal(1, "%s:%0d: unknown case key '%s'", source, line_number, key);
    if (slot >= 7) once(slot);
    case (slot)
      0, 1: begin
        expect_values(1);
        index = whole(1, 0, NDQ - 1);
        if (slot == 0) stuck_low[index] = 1;
        else stuck_high[index] = 1;
      end
      2: begin
        expect_values(1);
        missing_dqs[whole(1, 0, 1)] = 1;
      end
      3: begin
        expect_values(2);
        skew_ps[whole(1, 0, 1)] = value(2) * 1e12;
      end
      4, 5: begin
        expect_values(2);
        index = whole(1, 0, NDQ - 1);
        offset[index][slot - 4] = value(2);
        offset_given[index][slot - 4] = 1;
      end
      6: begin
        expect_values(2);
        index = whole(1, 0, 1);
        word_offset[index] = whole(2, 0, 6);
        word_offset_given[index] = 1;
        if (word_offset[index] % 2 != 0)
          $fatal(1, "%s:%0d: a word boundary must fall on an even decision", source, line_number);
      end
      7: begin
        asymmetry = scalar();
        if (asymmetry < 0.0 || asymmetry >= 1.0)
          $fatal(1, "%s:%0d: eye_asymmetry must be at least 0 and below 1", source, line_number);
      end
      8: begin
        expect_values(1);
        eye_closed = whole(1, 0, 1) == 1;
      end
      9: zq_ohms = scalar();
      10: zq_offset = scalar();
      11: noise_sigma = scalar();
      12: jitter_ps = scalar() * 1e12;
      default: begin
        expect_values(1);
        seed = whole(1, 0, 32'h7FFF_FFFF);
      end
    endcase
  endfunction

  task automatic read_file(string path, bit is_table);
    int file;
    int count;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    source = path;
    line_number = 0;
    foreach (seen[i]) seen[i] = 0;
    forever begin
      count = $fgets(line, file);
      if (count <= 0) break;
      line_number++;
      split(line);
      if (words.size() == 0) continue;
      if (is_table) table_line(words[0]);
      else case_line(words[0]);
    end
    $fclose(file);
  endtask

  // Table checks

  function automatic bit finite(real x);
    return x == x && x < 1e30 && x > -1e30;
  endfunction

  function automatic void check_tables();
    for (int i = 0; i < TABLE_KEYS; i++)
      if (i != 15 && i != 16) assert (seen[i] != 0) else $fatal(1, "%s: no %s line", source, table_key(i));
    for (int parity = 0; parity < 2; parity++)
      for (int coarse = 0; coarse < 4; coarse++)
        assert (seen[tap_slot(parity, coarse)] != 0)
          else $fatal(1, "%s: no %s %0d line", source, table_key(15 + parity), coarse);

    assert (corner == "tt" || corner == "ss" || corner == "ff") else $fatal(1, "%s: corner '%s'", source, corner);
    assert (vdd > 0.3 && vdd < 1.5) else $fatal(1, "%s: vdd %g V", source, vdd);
    assert (ui_ps > 124.999 && ui_ps < 125.001) else $fatal(1, "%s: ui %g ps, the model runs at 125 ps", source, ui_ps);
    assert (pad_high > pad_low && pad_low >= 0.0 && pad_high <= vdd * 1.01)
      else $fatal(1, "%s: pad levels %g and %g V", source, pad_low, pad_high);
    assert (step_ps > 0.0 && step_ps <= ui_ps / 8.0) else $fatal(1, "%s: pulse_step %g ps", source, step_ps);
    for (int which = 0; which < 3; which++) begin
      assert (points[which] * step_ps < (HISTORY / 2) * ui_ps)
        else $fatal(1, "%s: a pulse response of %0d points is too long", source, points[which]);
      assert (points[which] == int'($floor(response_ui * ui_ps / step_ps + 0.5)))
        else $fatal(1, "%s: pulse response %0d has %0d points, not the %0d UI of response_ui", source, which,
                    points[which], response_ui);
      for (int i = 0; i < points[which]; i++)
        assert (finite(response[which][i]) && response[which][i] < 2.0 * vdd && response[which][i] > -2.0 * vdd)
          else $fatal(1, "%s: pulse response %0d point %0d is %g", source, which, i, response[which][i]);
    end
    for (int i = 0; i < 64; i++)
      assert (finite(vref_level[i]) && (i == 0 || vref_level[i] > vref_level[i - 1]))
        else $fatal(1, "%s: the Vref table is not monotonic at code %0d", source, i);
    for (int side = 0; side < 2; side++) begin
      for (int i = 0; i < 31; i++)
        assert (finite(trim_shift[side][i]) && trim_shift[side][i] < 0.5 && trim_shift[side][i] > -0.5)
          else $fatal(1, "%s: trim table %0d entry %0d is %g", source, side, i, trim_shift[side][i]);
      assert (trim_shift[side][15] < 1e-4 && trim_shift[side][15] > -1e-4)
        else $fatal(1, "%s: the trim table does not hold 0 at trim 0", source);
    end
    assert (finite(table_offset[0]) && finite(table_offset[1]) && offset_sigma >= 0.0 && offset_sigma < 0.2)
      else $fatal(1, "%s: offsets %g, %g, sigma %g", source, table_offset[0], table_offset[1], offset_sigma);
    for (int parity = 0; parity < 2; parity++) begin
      for (int coarse = 0; coarse < 4; coarse++)
        for (int fine = 0; fine < 128; fine++) begin
          assert (finite(sample_ps[parity][coarse][fine]) && sample_ps[parity][coarse][fine] > -10000.0
                  && sample_ps[parity][coarse][fine] < 10000.0)
            else $fatal(1, "%s: %s %0d/%0d is %g ps", source, table_key(15 + parity), coarse, fine,
                        sample_ps[parity][coarse][fine]);
          assert (fine == 0 || sample_ps[parity][coarse][fine] > sample_ps[parity][coarse][fine - 1])
            else $fatal(1, "%s: %s does not rise with the fine code at %0d/%0d", source, table_key(15 + parity),
                        coarse, fine);
        end
      assert (finite(flip_ps[parity]) && flip_ps[parity] > -ui_ps / 4.0 && flip_ps[parity] < ui_ps / 4.0)
        else $fatal(1, "%s: %s is %g ps, beyond a quarter UI of the clock edge", source, table_key(17 + parity),
                    flip_ps[parity]);
    end

    // The odd slicer decides the bit after the even slicer's, so its instant must stay within half a UI of the
    // even one's at every code, or the decisions of a byte would come out of order
    for (int coarse = 0; coarse < 4; coarse++)
      for (int fine = 0; fine < 128; fine++)
        assert (sample_ps[1][coarse][fine] - sample_ps[0][coarse][fine] < ui_ps / 2.0
                && sample_ps[0][coarse][fine] - sample_ps[1][coarse][fine] < ui_ps / 2.0)
          else $fatal(1, "%s: the even and odd sampling instants at %0d/%0d are %g and %g ps, half a UI or more apart",
                      source, coarse, fine, sample_ps[0][coarse][fine], sample_ps[1][coarse][fine]);
    for (int side = 0; side < 2; side++)
      for (int i = 0; i < 128; i++)
        assert (finite(leg_ohms[side][i]) && leg_ohms[side][i] > 0.0)
          else $fatal(1, "%s: leg resistance %0d at code %0d is %g", source, side, i, leg_ohms[side][i]);
    assert (zq_ohms > 0.0 && finite(zq_offset)) else $fatal(1, "%s: zq_resistor %g, zq_offset %g", source, zq_ohms, zq_offset);
    assert (noise_sigma >= 0.0 && noise_sigma < 0.1 && jitter_ps >= 0.0 && jitter_ps < 50.0)
      else $fatal(1, "%s: noise %g V, jitter %g ps", source, noise_sigma, jitter_ps);
  endfunction

  // Random numbers

  function automatic real uniform(int stream);
    logic [63:0] x = rng[stream];
    x ^= x << 13;
    x ^= x >> 7;
    x ^= x << 17;
    rng[stream] = x;
    return (real'(x >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gauss(int stream);
    real radius = $sqrt(-2.0 * $ln(uniform(stream)));
    return radius * $cos(6.283185307179586 * uniform(stream));
  endfunction

  // Pad voltage

  function automatic real response_at(int which, real tau);
    real position = tau / step_ps;
    int index = int'($floor(position));
    if (index < 0 || index >= points[which] - 1) return 0.0;
    return response[which][index] + (position - index) * (response[which][index + 1] - response[which][index]);
  endfunction

  function automatic int left_line(int n);
    return (n % 8 == 0) ? NDQ + 2 * (n / 8) : n - 1;
  endfunction

  function automatic int right_line(int n);
    return (n % 8 == 7) ? NDQ + 2 * (n / 8) + 1 : n + 1;
  endfunction

  function automatic bit prbs_step(int line);
    bit next = lfsr[line][6] ^ lfsr[line][5];
    lfsr[line] = {lfsr[line][5:0], next};
    return next;
  endfunction

  // Byte and place across the byte of a line's history
  function automatic int line_byte(int line);
    return (line < NDQ) ? line / 8 : (line - NDQ) / 2;
  endfunction

  function automatic int line_place(int line);
    if (line < NDQ) return line % 8 + 1;
    return ((line - NDQ) % 2 == 0) ? 0 : SPAN - 1;
  endfunction

  // Generate a live line up to bit J. Lines idle high before bit 0, which the all-ones history gives.
  function automatic void advance(int line, int j);
    bit next;
    int position;
    while (next_bit[line] <= j) begin
      next = prbs_step(line);
      position = next_bit[line] % 16;
      if (line < NDQ) begin
        if (position == 0) begin
          word_pattern[line] = dram_pattern;
          word_user[line] = dram_user_word[line];
        end
        if (word_pattern[line] == 2'd1) next = phy_pkg::MARKER[next_bit[line] % $bits(phy_pkg::MARKER)];
        else if (word_pattern[line] == 2'd2) next = word_user[line][position];
      end
      history[line_byte(line)][next_bit[line] % HISTORY][line_place(line)] = next ? 1.0 : 0.0;
      next_bit[line]++;
    end
  endfunction

  function automatic bit run_bit(int slot, int j);
    if (j < 0) return 1'b1;
    assert (j < HISTORY) else $fatal(1, "bit %0d is past the pattern run", j);
    return run_bits[slot][j];
  endfunction

  // Fill a pattern-run slot with PRBS7
  function automatic void fill_run(int slot, logic [6:0] state);
    logic [6:0] register = state;
    for (int j = 0; j < HISTORY; j++) begin
      run_bits[slot][j] = register[6] ^ register[5];
      register = {register[5:0], register[6] ^ register[5]};
    end
  endfunction

  // Middle of the levels, the ones above it compressed by the case's asymmetry
  function automatic real shaped(int n, real level);
    real middle = 0.5 * (pad_high - pad_low);
    real excursion = level - pad_low;
    if (stuck_low[n]) return 0.0;
    if (stuck_high[n]) return vdd;
    if (excursion > middle) excursion = middle + (excursion - middle) * (1.0 - asymmetry);
    return pad_low + excursion;
  endfunction

  // DQ n's pad at pad time T (ps) under the pattern run
  function automatic real run_voltage(int n, real t);
    real sum = 0.0;
    real tau;
    int last = int'($floor((t + delay_ps) / ui_ps));
    for (int j = last; j > last - taps; j--) begin
      tau = t - j * ui_ps + delay_ps;
      if (run_bit(0, j)) sum += response_at(0, tau);
      if (run_bit(1, j)) sum += response_at(1, tau);
      if (run_bit(2, j)) sum += response_at(2, tau);
    end
    return shaped(n, pad_low + sum);
  endfunction

  // Responses of one slicer phase of byte b at its present sampling instant, and their slopes for the jitter
  function automatic void cache_taps(int b, int parity, real instant);
    real position = instant + delay_ps;
    real phase = position - $floor(position / ui_ps) * ui_ps;
    real tau;
    cached_instant[b][parity] = instant;
    cached_lead[b][parity] = int'($floor(position / ui_ps));
    for (int which = 0; which < 3; which++)
      for (int m = 0; m < taps; m++) begin
        tau = phase + m * ui_ps;
        tap[b][parity][which][m] = response_at(which, tau);
        slope[b][parity][which][m] = 0.5 * (response_at(which, tau + 1.0) - response_at(which, tau - 1.0));
      end
  endfunction

  // Tap sums of byte b's DQs up to bit LAST. A tap is weighted by its bit rather than skipped, since a branch
  // on random bits mispredicts. Each sum still adds victim, left and right tap by tap, so its value is exactly
  // that of a sum on its own.
  real tap_sum [8];
  real tap_rate [8];

`ifdef VERILATOR
  // Keep the function out of line in Verilator, with the arrays by reference under their own names, because
  // in the byte's timed process every addition is stored back to the process frame. Icarus takes no
  // reference or array arguments.
  /* verilator lint_off VARHIDDEN */
  function automatic void sum_taps(const ref real history [2][HISTORY][SPAN], const ref real tap [2][2][3][MAX_TAPS],
                                   const ref real slope [2][2][3][MAX_TAPS], output real tap_sum [8],
                                   output real tap_rate [8], input int b, input int parity, input int count,
                                   input int last);
    /*verilator no_inline_task*/
`else
  function automatic void sum_taps(int b, int parity, int count, int last);
`endif
    int index;
    real sum [8];
    real rate [8];
    for (int i = 0; i < 8; i++) begin
      sum[i] = 0.0;
      rate[i] = 0.0;
    end
    for (int m = 0; m < count; m++) begin
      index = (last - m) & (HISTORY - 1);
      for (int i = 0; i < 8; i++) begin
        sum[i] += history[b][index][i + 1] * tap[b][parity][0][m];
        rate[i] += history[b][index][i + 1] * slope[b][parity][0][m];
        sum[i] += history[b][index][i] * tap[b][parity][1][m];
        rate[i] += history[b][index][i] * slope[b][parity][1][m];
        sum[i] += history[b][index][i + 2] * tap[b][parity][2][m];
        rate[i] += history[b][index][i + 2] * slope[b][parity][2][m];
      end
    end
    for (int i = 0; i < 8; i++) tap_sum[i] = sum[i];
    for (int i = 0; i < 8; i++) tap_rate[i] = rate[i];
  endfunction
  /* verilator lint_on VARHIDDEN */

  // Pads of byte b's DQs at decision k, the sampling instant moved by JITTER (ps), from the live lines
  real pad_level [2][8];

  function automatic void live_voltages(int b, int k, real jitter);
    int parity = k & 1;
    int last = k + cached_lead[b][parity];
    for (int line = 8 * b; line < 8 * b + 8; line++) advance(line, last);
    advance(NDQ + 2 * b, last);
    advance(NDQ + 2 * b + 1, last);
`ifdef VERILATOR
    sum_taps(history, tap, slope, tap_sum, tap_rate, b, parity, taps, last);
`else
    sum_taps(b, parity, taps, last);
`endif
    for (int i = 0; i < 8; i++) pad_level[b][i] = shaped(8 * b + i, pad_low + tap_sum[i] + jitter * tap_rate[i]);
  endfunction

  // Slicer thresholds

  function automatic int trim_value(logic [4:0] code);
    return code[4] ? -int'(code[3:0]) : int'(code[3:0]);
  endfunction

  // Threshold at the pad of DQ n's even (parity 0) or odd slicer at the present codes
  function automatic real threshold(int n, int parity);
    int b = n / 8;
    int trim = trim_value(parity == 0 ? trim_even[n] : trim_odd[n]);
    return vref_level[vref_code[b]] + offset[n][parity] + trim_shift[parity][trim + 15];
  endfunction

  // Pad instant of byte b's decisions after its DQS edge, at the present codes (ps)
  function automatic real sample_instant(int b, int parity);
    return sample_ps[parity][dqs_coarse[b]][dqs_fine[b]] + skew_ps[b];
  endfunction

  // First decision of byte b due at or after the present time, the even and odd instants taken in turn
  function automatic int first_decision(int b);
    real latest = (sample_instant(b, 0) > sample_instant(b, 1)) ? sample_instant(b, 0) : sample_instant(b, 1);
    int k = int'($floor(($realtime - 0.5 - latest) / ui_ps));
    while (k * ui_ps + sample_instant(b, k & 1) < $realtime - 0.5) k++;
    return k;
  endfunction

  // Noise-free eye of DQ n's PRBS7 at its sampling instant, for one slicer
  function automatic void run_eye(int n, int parity);
    real instant = sample_instant(n / 8, parity);
    int shift = int'($floor(instant / ui_ps));
    real phase = instant - shift * ui_ps;
    real level;
    fill_run(0, start_state(n));
    fill_run(1, start_state(left_line(n)));
    fill_run(2, start_state(right_line(n)));
    lowest_one = 1e9;
    highest_zero = -1e9;
    for (int j = taps + 2; j < taps + 2 + 254; j++) begin
      if (((j - shift) & 1) != parity) continue;
      level = run_voltage(n, j * ui_ps + phase);
      if (run_bits[0][j]) lowest_one = (level < lowest_one) ? level : lowest_one;
      else highest_zero = (level > highest_zero) ? level : highest_zero;
    end
  endfunction

  // Decision of a slicer at LEVEL against LIMIT with the noise of byte b. A draw of gauss() stays within 8.6
  // sigmas, because its smallest uniform number is 2^-53, so a level more than ten sigmas and a picovolt from
  // the limit is decided without the draw's logarithm and cosine. The stream still takes both numbers of the
  // draw, so later draws do not change.
  localparam real NOISE_REACH = 10.0;

  function automatic bit decide(int b, real level, real limit);
    real distance = level - limit;
    real reach = NOISE_REACH * noise_sigma + 1e-12;
    if (noise_sigma <= 0.0) return level > limit;
    if (distance > reach || distance < -reach) begin
      void'(uniform(NOISE + b));
      void'(uniform(NOISE + b));
      return distance > 0.0;
    end
    return level + noise_sigma * gauss(NOISE + b) > limit;
  endfunction

  // Pad threshold at which the top and bottom margins of a slicer are equal (V)
  function automatic real eye_middle(int n, int parity);
    run_eye(n, parity);
    return 0.5 * (lowest_one + highest_zero);
  endfunction

  // Lowest pad level of a one, the top edge of a slicer's window (V)
  function automatic real eye_top(int n, int parity);
    run_eye(n, parity);
    return lowest_one;
  endfunction

  // Smaller of the top and bottom margins of a slicer at its present threshold (V)
  function automatic real eye_margin(int n, int parity);
    real level = threshold(n, parity);
    run_eye(n, parity);
    return (lowest_one - level < level - highest_zero) ? lowest_one - level : level - highest_zero;
  endfunction

  // Noise-free pad waveform of DQ0 under the read lane's pattern, one point a pulse_step
  task automatic write_pad_waveform(string path, int bits);
    int file = $fopen(path, "w");
    int count = int'($floor(bits * ui_ps / step_ps));
    if (file == 0) $fatal(1, "cannot write %s", path);
    fill_run(0, 7'h7F);
    fill_run(1, 7'h1B);
    fill_run(2, 7'h66);
    for (int i = 0; i <= count; i++)
      $fwrite(file, "%.6e %.6e\n", i * step_ps * 1e-12, run_voltage(0, i * step_ps));
    $fclose(file);
  endtask

  // Start of a bit at the pad

  function automatic real step_crossing();
    real half = 0.5 * (pad_high - pad_low);
    real previous = 0.0;
    real level;
    for (int i = 0; i < points[0]; i++) begin
      level = 0.0;
      for (int m = 0; m * ui_ps <= i * step_ps; m++) level += response_at(0, i * step_ps - m * ui_ps);
      if (level >= half) return (i == 0) ? 0.0 : (i - 1 + (half - previous) / (level - previous)) * step_ps;
      previous = level;
    end
    $fatal(1, "%s: the victim's step response never reaches half the swing", source);
    return 0.0;
  endfunction

  /* verilator lint_on UNUSEDSIGNAL */

  // Load tables and case

  initial begin
    string path;
    real sum, drawn;
    loaded = 0;
    asymmetry = 0.0;
    eye_closed = 0;
    seed = 0;
    foreach (skew_ps[b]) begin
      skew_ps[b] = 0.0;
      missing_dqs[b] = 0;
      word_offset_given[b] = 0;
    end
    foreach (stuck_low[n]) begin
      stuck_low[n] = 0;
      stuck_high[n] = 0;
      offset_given[n][0] = 0;
      offset_given[n][1] = 0;
    end

    path = TABLES;
    void'($value$plusargs("tables=%s", path));
    if (path == "") $fatal(1, "phy_model: no table file (parameter TABLES or +tables=PATH)");
    read_file(path, 1'b1);
    check_tables();
    $display("phy_model: %s tables from %s", corner, path);

    path = CASE;
    void'($value$plusargs("case=%s", path));
    if (path != "") begin
      read_file(path, 1'b0);
      $display("phy_model: case %s", path);
    end

    // Channel delay and memory, a UI past the responses' length for the phase of the instant
    taps = response_ui + 1;
    delay_ps = step_crossing();
    sum = 0.0;
    for (int m = 0; m < taps; m++) sum += response_at(0, delay_ps + (m + 0.5) * ui_ps);
    assert (sum > 0.9 * (pad_high - pad_low) && sum < 1.1 * (pad_high - pad_low))
      else $warning("phy_model: the victim pulse sums to %.4f V against a swing of %.4f V", sum, pad_high - pad_low);

    // Offsets and word boundaries from fixed seeds
    rng[SETUP] = seed_of(SETUP);
    for (int n = 0; n < NDQ; n++)
      for (int parity = 0; parity < 2; parity++) begin
        drawn = (n == 0) ? table_offset[parity] : offset_sigma * gauss(SETUP);
        if (!offset_given[n][parity]) offset[n][parity] = drawn;
      end
    for (int b = 0; b < 2; b++) begin
      drawn = 2.0 * $floor(4.0 * uniform(SETUP) - 1e-9);
      if (!word_offset_given[b]) word_offset[b] = int'(drawn);
    end
    if (eye_closed) noise_sigma += 0.25 * (pad_high - pad_low);
    for (int stream = 0; stream < SETUP; stream++) rng[stream] = seed_of(stream) ^ (64'(seed) * 64'h2545_F491_4F6C_DD1D);

    // Live lines, and byte caches that the first decision fills
    foreach (cached_instant[b, parity]) cached_instant[b][parity] = -1e30;
    for (int line = 0; line < LINES; line++) begin
      lfsr[line] = start_state(line);
      next_bit[line] = 0;
      for (int j = 0; j < HISTORY; j++) history[line_byte(line)][j][line_place(line)] = 1.0;
    end

    $display("phy_model: bit start at the pad %.1f ps after the source, %0d UI of memory", delay_ps, taps);
    $display("phy_model: noise %.2f mV, jitter %.2f ps, word boundaries %0d and %0d, DQ0 offsets %.1f and %.1f mV",
             noise_sigma * 1e3, jitter_ps, word_offset[0], word_offset[1], offset[0][0] * 1e3, offset[0][1] * 1e3);
    loaded = 1;
  end

  // Free-running 1 GHz clock
  always begin
    clk_1g = 1'b0;
    #500;
    clk_1g = 1'b1;
    #500;
  end

  // Byte read paths
  for (genvar b = 0; b < 2; b++) begin : gen_byte
    logic clock;
    logic [7:0][7:0] word_out;
    logic [63:0] word_next;
    assign rclk[b] = clock;
    assign rd_data[8 * b +: 8] = word_out;

    always begin
      real sample, instant, jitter;
      int k, slot, n;
      clock <= 1'b0;
      word_out <= '0;
      word_next = '0;
      wait (loaded && phy_rst_n === 1'b1);
      if (missing_dqs[b]) begin
        wait (phy_rst_n !== 1'b1);
      end else begin
        k = first_decision(b);
        while (phy_rst_n === 1'b1) begin
          // Skip the edges that a shorter delay has swallowed
          if (k * ui_ps + sample_instant(b, k & 1) < $realtime - 0.5) k = first_decision(b);
          sample = sample_instant(b, k & 1);
          if (sample != cached_instant[b][k & 1]) cache_taps(b, k & 1, sample);
          instant = k * ui_ps + sample;
          /* verilator lint_off ZERODLY */
          #(instant - $realtime);
          /* verilator lint_on ZERODLY */
          if (phy_rst_n !== 1'b1) break;

          // Decide every DQ of the byte
          jitter = (jitter_ps > 0.0) ? jitter_ps * gauss(JITTER + b) : 0.0;
          slot = ((k - word_offset[b]) % 8 + 8) % 8;
          live_voltages(b, k, jitter);
          for (int i = 0; i < 8; i++) begin
            n = 8 * b + i;
            word_next[8 * i + slot] = decide(b, pad_level[b][i], threshold(n, k & 1));
          end

          // Deliver the word on rclk
          if (slot == 7) begin
            assert ((^{vref_code[b], dqs_coarse[b], dqs_fine[b], trim_even[8 * b +: 8], trim_odd[8 * b +: 8],
                        dram_pattern, pu_code, pd_code, odt_en, drv_en}) !== 1'bx)
              else $error("phy_model: unknown receiver code or pattern on byte %0d", b);
            assert (dram_pattern != 2'd3) else $error("phy_model: dram_pattern 3 is not defined");
            clock <= #(LATENCY_PS) 1'b1;
            clock <= #(LATENCY_PS + 500.0) 1'b0;
            word_out <= #(LATENCY_PS + CLK_TO_Q_PS) word_next;
          end
          k++;
        end
      end
    end
  end

  // Driven data must be known
  always @(posedge clk_1g)
    if (phy_rst_n === 1'b1 && drv_en === 1'b1)
      assert ((^wr_data) !== 1'bx) else $error("phy_model: unknown write data while the driver is on");

  // ZQ comparators, strobed and held
  initial begin
    zq_comp_pu = 1'b0;
    zq_comp_pd = 1'b0;
  end

  always @(posedge zq_clk) begin
    real pull_up, pull_down, offset_now;
    if (loaded) begin
      assert ((^{zq_swap, zq_pu_code, zq_pd_code}) !== 1'bx) else $error("phy_model: unknown ZQ code or swap");
      pull_up = leg_ohms[0][zq_pu_code];
      pull_down = leg_ohms[1][zq_pd_code];
      offset_now = zq_swap ? -zq_offset : zq_offset;
      zq_comp_pu <= #(ZQ_DELAY_PS) vdd * zq_ohms / (pull_up + zq_ohms) + offset_now > 0.5 * vdd;
      zq_comp_pd <= #(ZQ_DELAY_PS) vdd * pull_down / (pull_up + pull_down) + offset_now > 0.5 * vdd;
    end
  end

endmodule
