// Timing of the logic, in clk_div cycles (eight reference cycles each)
package kaytap_pkg;

  localparam int PRESET_CYCLES = 4;
  localparam int SETTLE_CYCLES = 50;
  localparam int LOCK_CYCLES = 16;
  localparam int LOSS_READS = 2;
  localparam int EXIT_CYCLES = 8;
  localparam int HOLD_RELEASE_CYCLES = 1;

  // One read of the lock sampler every READ_CYCLES
  localparam int READ_CYCLES = 4;

  // Sequencer state as reported in the status register
  localparam logic [2:0] STATE_RESET = 3'd0;
  localparam logic [2:0] STATE_PRESET = 3'd1;
  localparam logic [2:0] STATE_SEARCH = 3'd2;
  localparam logic [2:0] STATE_TRACK = 3'd3;
  localparam logic [2:0] STATE_LOCKED = 3'd4;
  localparam logic [2:0] STATE_STANDBY = 3'd5;
  localparam logic [2:0] STATE_FAIL = 3'd6;

  // Reason for a failed search
  localparam logic [1:0] FAIL_NONE = 2'd0;
  localparam logic [1:0] FAIL_ABOVE = 2'd1;
  localparam logic [1:0] FAIL_BELOW = 2'd2;
  localparam logic [1:0] FAIL_GAP = 2'd3;

endpackage
