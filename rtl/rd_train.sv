// Read training
module rd_train import phy_pkg::*; (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    train_start, check_start, abort,
  input  logic [5:0]              train_vref,
  input  logic [NDQ-1:0][15:0]    rx_word,
  input  logic [NBYTE-1:0]        slip_odd,
  // shared checker
  output logic                    check_go,
  output logic [15:0]             check_word,
  output logic                    odd_first,
  input  logic                    check_done,
  input  logic [7:0]              count_even, count_odd,
  // register writes
  output logic                    reg_write,
  output logic [7:0]              reg_addr,
  output logic [15:0]             reg_wdata,
  // slicer results of one DQ for the register read-back
  input  logic [3:0]              read_dq,
  output logic [1:0][2:0]         read_flags,
  output logic [1:0][7:0]         read_errors,
  // PHY control
  output logic                    flush,
  output logic [1:0]              dram_pattern,
  output logic                    trained,
  // status
  output logic                    busy,
  output logic [2:0]              step,
  output logic                    finished, failed,
  output logic [1:0]              cause
);

  // Slicer store, a ring of one pair of entries per DQ (even slicer in entry 0, odd in entry 1). The
  // ring turns every clock, so its flops need no hold muxes. Only the head is read or written, and
  // a step that works on one DQ waits for that DQ to come round.
  localparam logic [1:0] SLICER_WAIT = 2'd0;
  localparam logic [1:0] SLICER_OPEN = 2'd1;
  localparam logic [1:0] SLICER_DONE = 2'd2;
  localparam logic [1:0] SLICER_OUT = 2'd3;

  typedef struct packed {
    logic [2:0] flags;
    logic [1:0] status;
    logic [8:0] value;
  } entry_t;

  typedef entry_t [1:0] pair_t;

  pair_t [NDQ-1:0] ring;
  pair_t           head, head_next;
  logic            head_write;
  logic [3:0]      head_dq;

  typedef enum logic [1:0] {LIST_INIT, LIST_DQS, LIST_VREF, LIST_TRIM} list_t;

  typedef enum logic [4:0] {
    CLEAR, IDLE, WRITES, WAIT, FLUSH, RING_INIT, SWEEP_POINT, CHECK_BEGIN, CHECK_SELECT, CHECK_WAIT,
    SWEEP_UPDATE, SWEEP_NEXT, SWEEP_FINISH, MEDIAN_PASS, MEDIAN_NEXT, MEDIAN_DONE, STEP_BEGIN, TRIM_DQ,
    TRIM_ITER, TRIM_PREP, TRIM_EVAL, TRIM_FINE, TRIM_DIRECTION, TRIM_ITER_END, TRIM_LANE_END, TRIM_DQ_END,
    TRIM_FLAGS, SLIP_BYTE, SLIP_SET, SLIP_TEST, SLIP_ALIGN, CHECK_STORE
  } state_t;

  state_t state, next_state, resume, after_check;
  list_t  list;
  logic [4:0]  list_index;
  logic [5:0]  wait_count;
  logic        full_run;

  // Sweep state
  logic [8:0]  point;
  logic [3:0]  dq;
  logic [3:0]  index;
  logic [1:0]  select_wait;
  logic [NBYTE-1:0] armed, any_pass, any_open, any_done;

  // Codes being written
  logic [NBYTE-1:0][5:0] vref_value;
  logic [NBYTE-1:0][5:0] base;
  logic [1:0][4:0]       trim_value;
  logic [NBYTE-1:0][3:0] slip_value;
  logic [NBYTE-1:0]      word_delay;

  // Byte medians, found bit by bit from the top
  logic [3:0]            median_bit;
  logic [NBYTE-1:0][5:0] valid_count, at_or_below;
  logic [NBYTE-1:0][8:0] median;

  // Per-bit trim search of one DQ, the even slicer and then the odd one
  logic [1:0]       active, reach, clip;
  logic             lane, clipped, clipped_best;
  logic             up_direction, coarse;
  logic [6:0]       mark;
  logic [6:0]       level_step;
  logic [3:0]       trim_size, near_size;
  logic [4:0]       far_size;
  logic             trim_down;
  logic [4:0]       trim_now;
  logic [3:0]       best_size;
  logic [6:0]       edge_up, edge_down, best_gap;

  // Slip search
  logic             slip_byte;
  logic [3:0]       slip_try;
  logic [2:0]       slip_words;
  logic [1:0]       last_marker;
  logic             word_parity;
  logic [NBYTE-1:0] marker_phase, phase_known;

  assign busy = (state != IDLE) && (state != CLEAR);

  // Turn the ring
  assign head = ring[0];

  always_ff @(posedge clk) ring <= {head_write ? head_next : head, ring[NDQ-1:1]};

  always_ff @(posedge clk)
    if (!rst_n) head_dq <= '0;
    else head_dq <= head_dq + 4'd1;

  // Look up a DQ for the read-back
  logic [3:0] read_slot;
  pair_t      read_pair;

  assign read_slot = read_dq - head_dq;

  always_comb begin
    read_pair = '0;
    for (int k = 0; k < NDQ; k++) read_pair |= ring[k] & {$bits(pair_t){read_slot == 4'(k)}};
  end

  assign read_flags = {read_pair[1].flags, read_pair[0].flags};
  assign read_errors = {read_pair[1].value[7:0], read_pair[0].value[7:0]};

  // Checker input
  logic [15:0] selected_word;

  always_comb begin
    selected_word = '0;
    for (int n = 0; n < NDQ; n++) selected_word |= rx_word[n] & {16{dq == 4'(n)}};
  end

  always_ff @(posedge clk) begin
    check_word <= selected_word;
    odd_first <= slip_odd[dq[3]];
  end

  function automatic logic [4:0] sign_magnitude(logic [4:0] value);
    return value[4] ? {1'b1, 4'(-value[3:0])} : value;
  endfunction

  function automatic logic is_excluded(logic [2:0] flags);
    return flags[FLAG_NEVER] | flags[FLAG_REACH];
  endfunction

  // Open and close a slicer's window at a sweep point
  function automatic entry_t sweep_update(entry_t entry, logic pass, logic [8:0] position, logic byte_armed,
                                          logic vref_mode);
    entry_t result = entry;
    case (entry.status)
      SLICER_WAIT:
        if (byte_armed && pass) begin
          result.status = SLICER_OPEN;
          result.value = position;
          if (vref_mode && position == 9'd0) result.flags[FLAG_CLIP] = 1'b1;
        end
      SLICER_OPEN:
        if (!pass) begin
          result.status = SLICER_DONE;
          result.value = 9'((10'(entry.value) + 10'(position) - 10'd1) >> 1);
        end
      default: ;
    endcase
    return result;
  endfunction

  // Close the windows left open at the end of a sweep
  function automatic entry_t sweep_finish(entry_t entry, logic vref_mode);
    entry_t result = entry;
    if (entry.status == SLICER_OPEN) begin
      if (vref_mode) begin
        result.status = SLICER_DONE;
        result.value = 9'((10'(entry.value) + 10'd63) >> 1);
        result.flags[FLAG_CLIP] = 1'b1;
      end else begin
        result.status = SLICER_WAIT;
      end
    end
    if (result.status == SLICER_WAIT) result.flags[FLAG_NEVER] = 1'b1;
    return result;
  endfunction

  // Register write lists. A DQS write carries the sweep point, or the medians once a sweep is over.
  logic       dqs_final;
  logic [8:0] dqs_pick;

  assign dqs_pick = dqs_final ? median[list_index[0]] : point;

  always_comb begin
    reg_addr = ADDR_CTRL;
    reg_wdata = '0;
    case (list)
      LIST_INIT:
        if (list_index == 5'd0) reg_addr = ADDR_SLIP;
        else if (list_index == 5'd1) begin
          reg_addr = ADDR_VREF;
          reg_wdata = {2'd0, train_vref, 2'd0, train_vref};
        end else if (list_index == 5'd2) reg_addr = ADDR_DQS0;
        else if (list_index == 5'd3) reg_addr = ADDR_DQS1;
        else reg_addr = ADDR_TRIM + 8'(list_index - 5'd4);
      LIST_DQS: begin
        reg_addr = list_index[0] ? ADDR_DQS1 : ADDR_DQS0;
        reg_wdata = {6'd0, dqs_pick[8:7], 1'b0, dqs_pick[6:0]};
      end
      LIST_VREF:
        if (list_index == 5'd0) begin
          reg_addr = ADDR_VREF;
          reg_wdata = {2'd0, vref_value[1], 2'd0, vref_value[0]};
        end else begin
          reg_addr = ADDR_SLIP;
          reg_wdata = {6'd0, word_delay, slip_value[1], slip_value[0]};
        end
      LIST_TRIM:
        if (list_index == 5'd0) begin
          reg_addr = ADDR_VREF;
          reg_wdata = {2'd0, vref_value[1], 2'd0, vref_value[0]};
        end else begin
          reg_addr = ADDR_TRIM + {4'd0, dq};
          reg_wdata = {3'd0, trim_value[1], 3'd0, trim_value[0]};
        end
      default: ;
    endcase
  end

  // Last entry of each list: init 19, DQS 1, Vref (and slip) 0 or 1, trim 1
  logic [4:0] list_last;
  logic       vref_then_slip;

  always_comb
    case (list)
      LIST_INIT: list_last = 5'd19;
      LIST_DQS: list_last = 5'd1;
      LIST_VREF: list_last = vref_then_slip ? 5'd1 : 5'd0;
      default: list_last = 5'd1;
    endcase

  // Trim search targets
  logic [7:0]       level;
  logic [5:0]       level_code;
  logic [5:0]       trim_target;
  logic             unreachable;

  always_comb begin
    level = up_direction ? 8'(base[dq[3]]) + 8'(level_step) : 8'(base[dq[3]]) - 8'(level_step);
    level_code = level[7] ? 6'd0 : (level > 8'd63) ? 6'd63 : level[5:0];
    trim_target = {trim_now[4], trim_now} + ((up_direction && !level[7] && level > 8'd63) ? 6'(level - 8'd63) : 6'd0);
    unreachable = level[7] || (!trim_target[5] && trim_target > 6'd15);
  end

  // Search the trim on the sign of the margin gap only, because a trim code moves the threshold by about
  // two Vref codes near trim 0 and by under one near the rails. The size doubles from trim 0 until the
  // sign changes and then bisects, so the trims on both sides of the change are tested.
  logic [7:0] gap;
  logic [6:0] gap_size;
  logic       same_side, down_next, search_over, keep_trim;
  logic [3:0] near_next, size_next;
  logic [4:0] far_next;

  assign trim_now = trim_down ? 5'(-{1'b0, trim_size}) : {1'b0, trim_size};

  always_comb begin
    gap = 8'(edge_up) - 8'(edge_down);
    gap_size = gap[7] ? 7'(-gap) : gap[6:0];
    down_next = (trim_size == 4'd0) ? gap[7] : trim_down;
    same_side = (trim_size == 4'd0) || (gap[7] == trim_down);
    near_next = same_side ? trim_size : near_size;
    far_next = same_side ? far_size : {1'b0, trim_size};
    if (far_next[4] && !trim_size[3]) size_next = (trim_size == 4'd0) ? 4'd1 : trim_size << 1;
    else size_next = 4'((5'(near_next) + far_next) >> 1);
    search_over = (gap_size == 7'd0) || (far_next - 5'(near_next) == 5'd1);

    // Break a tie towards the null, which lies further out when the gap still points outwards. Near
    // the rails a trim step can be smaller than a Vref step, so the last two trims of a slicer beyond
    // reach measure the same gap, and the rail must win for the slicer to be flagged.
    keep_trim = (gap_size < best_gap) ||
                (gap_size == best_gap && (same_side ? trim_size > best_size : trim_size < best_size));
  end

  // Head entries: sweep update, end of sweep, median count
  logic       vref_mode;
  logic [1:0] pass;
  logic       at_head;
  logic       head_byte;
  logic [1:0] head_good;
  pair_t      updated, closed_pair;
  logic [8:0] median_mask;
  logic [1:0] head_done, head_below, head_out, updated_open, updated_done;

  assign vref_mode = (step == STEP_VREF);
  assign pass = {count_odd == 8'd0, count_even == 8'd0};
  assign at_head = (head_dq == dq);
  assign head_byte = head_dq[3];
  assign median_mask = 9'((10'd1 << median_bit) - 10'd1);

  always_comb
    for (int p = 0; p < 2; p++) begin
      entry_t entry, next_entry;
      entry = head[p];
      head_good[p] = !is_excluded(entry.flags);
      head_out[p] = (entry.status == SLICER_OUT);
      next_entry = sweep_update(entry, pass[p], point, armed[dq[3]], vref_mode);
      updated[p] = next_entry;
      updated_open[p] = (next_entry.status == SLICER_OPEN);
      updated_done[p] = (next_entry.status == SLICER_DONE);
      closed_pair[p] = sweep_finish(entry, vref_mode);
      head_done[p] = (entry.status == SLICER_DONE);
      head_below[p] = head_done[p] && entry.value <= (median[head_byte] | median_mask);
    end

  // Head writes
  always_comb begin
    entry_t entry;
    entry = '0;
    head_write = 1'b0;
    head_next = head;
    case (state)
      CLEAR: begin
        head_write = 1'b1;
        head_next = '0;
      end

      // Mark the slicers that earlier steps left out, and clear the flags on a new training
      RING_INIT: begin
        head_write = 1'b1;
        for (int p = 0; p < 2; p++) begin
          entry = head[p];
          if (step == STEP_DQS) entry.flags = '0;
          entry.status = is_excluded(entry.flags) ? SLICER_OUT : SLICER_WAIT;
          entry.value = '0;
          head_next[p] = entry;
        end
      end

      SWEEP_UPDATE: begin
        head_write = at_head;
        head_next = updated;
      end

      SWEEP_FINISH: begin
        head_write = 1'b1;
        head_next = closed_pair;
      end

      // Flag a slicer beyond trim reach: best trim at a rail with margins more than a step apart
      TRIM_FLAGS: begin
        head_write = at_head;
        for (int p = 0; p < 2; p++) begin
          entry = head[p];
          if (active[p] && reach[p]) entry.flags[FLAG_REACH] = 1'b1;
          if (active[p] && clip[p]) entry.flags[FLAG_CLIP] = 1'b1;
          head_next[p] = entry;
        end
      end

      // Store the error counts of the final check
      CHECK_STORE: begin
        head_write = at_head;
        head_next[0].value = {1'b0, count_even};
        head_next[1].value = {1'b0, count_odd};
      end

      default: ;
    endcase
  end

  // Start the trim search of one slicer
  task automatic start_search(input logic slicer);
    lane <= slicer;
    clipped_best <= 1'b0;
    trim_size <= '0;
    trim_down <= 1'b0;
    near_size <= '0;
    far_size <= 5'd16;
    best_size <= '0;
    best_gap <= '1;
  endtask

  // Marker words at the checker
  logic is_first, is_second;

  assign is_first = (check_word == MARKER[15:0]);
  assign is_second = (check_word == MARKER[31:16]);

  // Reset the control registers. The datapath registers are written before they are used.
  always_ff @(posedge clk)
    if (!rst_n) begin
      state <= CLEAR;
      next_state <= IDLE;
      resume <= IDLE;
      after_check <= IDLE;
      list <= LIST_INIT;
      list_index <= '0;
      wait_count <= '0;
      full_run <= 1'b0;
      dq <= '0;
      index <= '0;
      select_wait <= '0;
      armed <= '0;
      any_pass <= '0;
      any_open <= '0;
      any_done <= '0;
      up_direction <= 1'b1;
      coarse <= 1'b1;
      slip_byte <= 1'b0;
      word_parity <= 1'b0;
      vref_then_slip <= 1'b0;
      reg_write <= 1'b0;
      check_go <= 1'b0;
      flush <= 1'b0;
      dram_pattern <= PATTERN_PRBS;
      trained <= 1'b0;
      step <= STEP_IDLE;
      finished <= 1'b0;
      failed <= 1'b0;
      cause <= CAUSE_NONE;
    end else begin
      reg_write <= 1'b0;
      check_go <= 1'b0;
      finished <= 1'b0;
      failed <= 1'b0;
      word_parity <= ~word_parity;

      if (abort) begin
        state <= IDLE;
        flush <= 1'b0;
        step <= STEP_IDLE;
      end else
      case (state)
        // Clear the slicer store once after reset
        CLEAR: begin
          index <= index + 4'd1;
          if (index == 4'(NDQ - 1)) state <= IDLE;
        end

        IDLE:
          if (train_start) begin
            full_run <= 1'b1;
            trained <= 1'b0;
            cause <= CAUSE_NONE;
            dram_pattern <= PATTERN_PRBS;
            step <= STEP_DQS;
            base <= {NBYTE{train_vref}};
            slip_value <= '0;
            word_delay <= '0;
            list <= LIST_INIT;
            list_index <= '0;
            reg_write <= 1'b1;
            state <= WRITES;
            next_state <= STEP_BEGIN;
          end else if (check_start) begin
            full_run <= 1'b0;
            cause <= CAUSE_NONE;
            dram_pattern <= PATTERN_PRBS;
            step <= STEP_CHECK;
            state <= STEP_BEGIN;
          end

        // Issue the write list, one register a clock
        WRITES:
          if (list_index == list_last) begin
            state <= next_state;
          end else begin
            list_index <= list_index + 5'd1;
            reg_write <= 1'b1;
          end

        WAIT:
          if (wait_count == 6'd0) state <= resume;
          else wait_count <= wait_count - 6'd1;

        // Flush the FIFOs and deserialiser words after a DQS write, then let the pipeline refill
        FLUSH:
          if (wait_count != 6'd0) begin
            wait_count <= wait_count - 6'd1;
          end else if (flush) begin
            flush <= 1'b0;
            wait_count <= 6'(PIPE_WORDS);
          end else begin
            state <= resume;
          end

        STEP_BEGIN: begin
          index <= '0;
          case (step)
            STEP_DQS, STEP_VREF, STEP_DQS2: state <= RING_INIT;
            STEP_TRIM: begin
              dq <= '0;
              state <= TRIM_DQ;
            end
            STEP_SLIP: begin
              dram_pattern <= PATTERN_MARKER;
              slip_byte <= 1'b0;
              wait_count <= 6'(PATTERN_WORDS);
              resume <= SLIP_BYTE;
              state <= WAIT;
            end
            default: begin
              dram_pattern <= PATTERN_PRBS;
              wait_count <= 6'(PATTERN_WORDS);
              resume <= CHECK_BEGIN;
              after_check <= CHECK_STORE;
              state <= WAIT;
            end
          endcase
        end

        RING_INIT: begin
          index <= index + 4'd1;
          if (index == 4'(NDQ - 1)) begin
            point <= '0;
            armed <= vref_mode ? '1 : '0;
            after_check <= SWEEP_UPDATE;
            state <= SWEEP_POINT;
          end
        end

        // Write the sweep point's codes
        SWEEP_POINT: begin
          list_index <= '0;
          reg_write <= 1'b1;
          if (vref_mode) begin
            list <= LIST_VREF;
            vref_then_slip <= 1'b0;
            vref_value <= {NBYTE{point[5:0]}};
            wait_count <= 6'(SETTLE_WORDS);
            next_state <= WAIT;
          end else begin
            list <= LIST_DQS;
            dqs_final <= 1'b0;
            flush <= 1'b1;
            wait_count <= 6'(FLUSH_WORDS);
            next_state <= FLUSH;
          end
          resume <= CHECK_BEGIN;
          state <= WRITES;
        end

        CHECK_BEGIN: begin
          dq <= '0;
          any_pass <= '0;
          any_open <= '0;
          any_done <= '0;
          select_wait <= '0;
          state <= CHECK_SELECT;
        end

        // Let the selected word reach the checker, then count
        CHECK_SELECT: begin
          select_wait <= select_wait + 2'd1;
          if (select_wait == 2'd2) begin
            check_go <= 1'b1;
            state <= CHECK_WAIT;
          end
        end

        CHECK_WAIT:
          if (check_done) state <= after_check;

        // Update both slicers of the DQ when it comes round
        SWEEP_UPDATE:
          if (at_head) begin
            if (|(pass & ~head_out)) any_pass[dq[3]] <= 1'b1;
            if (|updated_open) any_open[dq[3]] <= 1'b1;
            if (|updated_done) any_done[dq[3]] <= 1'b1;
            select_wait <= '0;
            if (dq == 4'(NDQ - 1)) state <= SWEEP_NEXT;
            else begin
              dq <= dq + 4'd1;
              state <= CHECK_SELECT;
            end
          end

        // Arm a byte at a point where none of its slicers passes, so every slicer takes the same eye
        SWEEP_NEXT: begin
          logic [NBYTE-1:0] closed;
          for (int b = 0; b < NBYTE; b++) begin
            if (!any_pass[b]) armed[b] <= 1'b1;
            closed[b] = armed[b] && any_done[b] && !any_open[b];
          end
          index <= '0;
          valid_count <= '0;
          if (&closed || point == (vref_mode ? 9'd63 : 9'd511)) state <= SWEEP_FINISH;
          else begin
            point <= point + 9'd1;
            state <= SWEEP_POINT;
          end
        end

        // Close the open windows and count each byte's centres
        SWEEP_FINISH: begin
          valid_count[head_byte] <= valid_count[head_byte] + 6'(closed_pair[0].status == SLICER_DONE)
                                    + 6'(closed_pair[1].status == SLICER_DONE);
          index <= index + 4'd1;
          if (index == 4'(NDQ - 1)) begin
            median_bit <= 4'd8;
            median <= '0;
            at_or_below <= '0;
            state <= MEDIAN_PASS;
          end
        end

        // Byte medians of the slicers' centres: each pass counts the centres at or below a trial
        // value and settles one bit of the median
        MEDIAN_PASS: begin
          at_or_below[head_byte] <= at_or_below[head_byte] + 6'(head_below[0]) + 6'(head_below[1]);
          index <= index + 4'd1;
          if (index == 4'(NDQ - 1)) state <= MEDIAN_NEXT;
        end

        MEDIAN_NEXT: begin
          for (int b = 0; b < NBYTE; b++)
            if (at_or_below[b] <= (valid_count[b] - 6'd1) >> 1) median[b] <= median[b] | (9'd1 << median_bit);
          at_or_below <= '0;
          median_bit <= median_bit - 4'd1;
          if (median_bit == 4'd0) state <= MEDIAN_DONE;
          else state <= MEDIAN_PASS;
        end

        // Fail the step when fewer than half of a byte's slicers opened
        MEDIAN_DONE:
          if (valid_count[0] < 6'd8 || valid_count[1] < 6'd8) begin
            failed <= 1'b1;
            cause <= CAUSE_MARGIN;
            state <= IDLE;
          end else begin
            list_index <= '0;
            reg_write <= 1'b1;
            state <= WRITES;
            if (vref_mode) begin
              base <= {median[1][5:0], median[0][5:0]};
              vref_value <= {median[1][5:0], median[0][5:0]};
              list <= LIST_VREF;
              vref_then_slip <= 1'b0;
              next_state <= STEP_BEGIN;
              step <= STEP_TRIM;
            end else begin
              list <= LIST_DQS;
              dqs_final <= 1'b1;
              flush <= 1'b1;
              wait_count <= 6'(FLUSH_WORDS);
              next_state <= FLUSH;
              resume <= STEP_BEGIN;
              step <= (step == STEP_DQS) ? STEP_VREF : STEP_SLIP;
            end
          end

        // Per-bit trims, one DQ at a time
        TRIM_DQ:
          if (at_head) begin
            active <= head_good;
            trim_value <= '0;
            start_search(!head_good[0]);
            after_check <= TRIM_EVAL;
            if (head_good == 2'b00) state <= TRIM_DQ_END;
            else state <= TRIM_ITER;
          end

        TRIM_ITER: begin
          up_direction <= 1'b1;
          level_step <= 7'(COARSE_STEP);
          coarse <= 1'b1;
          clipped <= 1'b0;
          state <= TRIM_PREP;
        end

        // Step the threshold outwards from the baseline, by Vref and past the top code by trim, first
        // in coarse steps and then one step at a time from just inside the coarse edge
        TRIM_PREP:
          if (unreachable) begin
            if (coarse) begin
              mark <= level_step;
              state <= TRIM_FINE;
            end else begin
              clipped <= 1'b1;
              if (up_direction) edge_up <= level_step;
              else edge_down <= level_step;
              state <= TRIM_DIRECTION;
            end
          end else begin
            for (int b = 0; b < NBYTE; b++) vref_value[b] <= (b == int'(dq[3])) ? level_code : base[b];
            trim_value[lane] <= sign_magnitude(5'(trim_target));
            list <= LIST_TRIM;
            list_index <= '0;
            reg_write <= 1'b1;
            wait_count <= 6'(SETTLE_WORDS);
            resume <= CHECK_SELECT;
            select_wait <= '0;
            next_state <= WAIT;
            state <= WRITES;
          end

        TRIM_EVAL: begin
          level_step <= level_step + (coarse ? 7'(COARSE_STEP) : 7'd1);
          if (!pass[lane] || (!coarse && level_step >= mark)) begin
            if (coarse) begin
              mark <= level_step;
              state <= TRIM_FINE;
            end else begin
              if (up_direction) edge_up <= level_step;
              else edge_down <= level_step;
              state <= TRIM_DIRECTION;
            end
          end else begin
            state <= TRIM_PREP;
          end
        end

        TRIM_FINE: begin
          level_step <= (mark > 7'(COARSE_STEP)) ? mark - 7'(COARSE_STEP - 1) : 7'd1;
          coarse <= 1'b0;
          state <= TRIM_PREP;
        end

        TRIM_DIRECTION:
          if (up_direction) begin
            up_direction <= 1'b0;
            level_step <= 7'(COARSE_STEP);
            coarse <= 1'b1;
            state <= TRIM_PREP;
          end else begin
            state <= TRIM_ITER_END;
          end

        // Keep the trim with the most equal margins and take the next search step
        TRIM_ITER_END: begin
          if (keep_trim) begin
            best_gap <= gap_size;
            best_size <= trim_size;
            clipped_best <= clipped;
          end
          trim_size <= size_next;
          trim_down <= down_next;
          near_size <= near_next;
          far_size <= far_next;
          if (search_over) state <= TRIM_LANE_END;
          else state <= TRIM_ITER;
        end

        // Keep the lane's trim and flags: beyond trim reach when the best trim is at a rail with
        // margins more than a step apart
        TRIM_LANE_END: begin
          trim_value[lane] <= {trim_down && best_size != 4'd0, best_size};
          reach[lane] <= (best_size == 4'd15) && best_gap > 7'd1;
          clip[lane] <= clipped_best;
          if (!lane && active[1]) begin
            start_search(1'b1);
            state <= TRIM_ITER;
          end else begin
            state <= TRIM_DQ_END;
          end
        end

        TRIM_DQ_END: begin
          list <= LIST_TRIM;
          list_index <= 5'd1;
          reg_write <= 1'b1;
          next_state <= TRIM_FLAGS;
          state <= WRITES;
        end

        TRIM_FLAGS:
          if (at_head) begin
            if (dq == 4'(NDQ - 1)) begin
              vref_value <= base;
              list <= LIST_VREF;
              vref_then_slip <= 1'b0;
              list_index <= '0;
              reg_write <= 1'b1;
              step <= STEP_DQS2;
              next_state <= STEP_BEGIN;
              state <= WRITES;
            end else begin
              dq <= dq + 4'd1;
              state <= TRIM_DQ;
            end
          end

        // Bit-slip on the marker sequence, one byte at a time, on a DQ whose slicers both trained.
        // Every DQ comes round within one turn of the ring.
        SLIP_BYTE:
          if (head_byte == slip_byte && head_good == 2'b11) begin
            dq <= head_dq;
            slip_try <= '0;
            state <= SLIP_SET;
          end else if (index == 4'(NDQ - 1)) begin
            failed <= 1'b1;
            cause <= CAUSE_SEARCH;
            state <= IDLE;
          end else begin
            index <= index + 4'd1;
          end

        SLIP_SET: begin
          slip_value[slip_byte] <= slip_try;
          list <= LIST_VREF;
          vref_then_slip <= 1'b1;
          list_index <= 5'd1;
          reg_write <= 1'b1;
          wait_count <= 6'(SLIP_WORDS);
          resume <= SLIP_TEST;
          next_state <= WAIT;
          slip_words <= '0;
          last_marker <= '0;
          state <= WRITES;
        end

        // Take the slip at which two marker words follow each other, and note the parity of the word
        // clock at which the first word arrives. A DRAM that repeats the first word alone gives no
        // parity, and the bytes are then left as they are.
        SLIP_TEST: begin
          slip_words <= slip_words + 3'd1;
          last_marker <= {is_second, is_first};
          if ((is_first || is_second) && last_marker != 2'b00) begin
            marker_phase[slip_byte] <= word_parity ^ is_second;
            phase_known[slip_byte] <= is_first && last_marker[1] || is_second && last_marker[0];
            index <= '0;
            if (slip_byte) state <= SLIP_ALIGN;
            else begin
              slip_byte <= 1'b1;
              state <= SLIP_BYTE;
            end
          end else if (slip_words == 3'd4) begin
            if (slip_try == 4'd15) begin
              failed <= 1'b1;
              cause <= CAUSE_SEARCH;
              state <= IDLE;
            end else begin
              slip_try <= slip_try + 4'd1;
              state <= SLIP_SET;
            end
          end
        end

        // Delay the byte that runs a word ahead. Its raw delay is within a word of the other byte's,
        // so it is the byte that took the larger slip. Equal slips a word apart break that bound and
        // fail the search.
        SLIP_ALIGN:
          if (phase_known != 2'b11 || marker_phase[0] == marker_phase[1]) begin
            step <= STEP_CHECK;
            state <= STEP_BEGIN;
          end else if (slip_value[0] == slip_value[1]) begin
            failed <= 1'b1;
            cause <= CAUSE_SEARCH;
            state <= IDLE;
          end else begin
            word_delay[slip_value[1] > slip_value[0]] <= 1'b1;
            list <= LIST_VREF;
            vref_then_slip <= 1'b1;
            list_index <= 5'd1;
            reg_write <= 1'b1;
            wait_count <= 6'(SLIP_WORDS);
            resume <= STEP_BEGIN;
            next_state <= WAIT;
            step <= STEP_CHECK;
            state <= WRITES;
          end

        CHECK_STORE:
          if (at_head) begin
            select_wait <= '0;
            if (dq == 4'(NDQ - 1)) begin
              finished <= 1'b1;
              if (full_run) trained <= 1'b1;
              dram_pattern <= (full_run || trained) ? PATTERN_USER : PATTERN_PRBS;
              step <= STEP_IDLE;
              state <= IDLE;
            end else begin
              dq <= dq + 4'd1;
              state <= CHECK_SELECT;
            end
          end

        default: state <= IDLE;
      endcase
    end

endmodule
