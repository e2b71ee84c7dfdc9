// PHY logic constants
package phy_pkg;

  localparam int NDQ = 16;
  localparam int NBYTE = 2;

  // Marker sequence for bit-slip training, two words sent in turn, first bit on the line in bit 0.
  // Every rotation of the sequence other than by a whole word differs from both words in at least 6
  // bits, so a byte's slip and its word parity are both found from two words.
  localparam logic [31:0] MARKER = 32'h22F3_B5C3;

  // Reset codes
  localparam logic [5:0] VREF_START = 6'd33;
  localparam logic [6:0] ZQ_MID = 7'd64;

  // Word clocks per time-out unit
  localparam int TIMEOUT_UNIT_LOG2 = 12;

  // Word clocks of each training wait
  localparam int FLUSH_WORDS = 8;
  localparam int PIPE_WORDS = 10;
  localparam int SETTLE_WORDS = 12;
  localparam int PATTERN_WORDS = 32;
  localparam int SLIP_WORDS = 6;
  localparam int CHECK_WORDS = 16;
  localparam int LOCK_WORDS = 8;

  // Coarse step of the per-bit edge search, in threshold steps
  localparam int COARSE_STEP = 4;

  // Register addresses
  localparam logic [7:0] ADDR_CTRL = 8'h00;
  localparam logic [7:0] ADDR_STATUS = 8'h01;
  localparam logic [7:0] ADDR_TRAIN_VREF = 8'h02;
  localparam logic [7:0] ADDR_TIMEOUT_A = 8'h08;
  localparam logic [7:0] ADDR_TIMEOUT_B = 8'h09;
  localparam logic [7:0] ADDR_TIMEOUT_C = 8'h0A;
  localparam logic [7:0] ADDR_TIMEOUT_D = 8'h0B;
  localparam logic [7:0] ADDR_VREF = 8'h10;
  localparam logic [7:0] ADDR_DQS0 = 8'h11;
  localparam logic [7:0] ADDR_DQS1 = 8'h12;
  localparam logic [7:0] ADDR_ZQ = 8'h13;
  localparam logic [7:0] ADDR_SLIP = 8'h14;
  localparam logic [7:0] ADDR_TRIM = 8'h20;
  localparam logic [7:0] ADDR_FLAGS = 8'h40;
  localparam logic [7:0] ADDR_ERRORS = 8'h60;

  // Training steps, as reported in the status register
  localparam logic [2:0] STEP_IDLE = 3'd0;
  localparam logic [2:0] STEP_ZQ = 3'd1;
  localparam logic [2:0] STEP_DQS = 3'd2;
  localparam logic [2:0] STEP_VREF = 3'd3;
  localparam logic [2:0] STEP_TRIM = 3'd4;
  localparam logic [2:0] STEP_DQS2 = 3'd5;
  localparam logic [2:0] STEP_SLIP = 3'd6;
  localparam logic [2:0] STEP_CHECK = 3'd7;

  // Failure causes
  localparam logic [1:0] CAUSE_NONE = 2'd0;
  localparam logic [1:0] CAUSE_TIMEOUT = 2'd1;
  localparam logic [1:0] CAUSE_MARGIN = 2'd2;
  localparam logic [1:0] CAUSE_SEARCH = 2'd3;

  // Slicer flag bits
  localparam int FLAG_NEVER = 0;
  localparam int FLAG_REACH = 1;
  localparam int FLAG_CLIP = 2;

  // Read patterns asked of the DRAM
  localparam logic [1:0] PATTERN_PRBS = 2'd0;
  localparam logic [1:0] PATTERN_MARKER = 2'd1;
  localparam logic [1:0] PATTERN_USER = 2'd2;

endpackage
