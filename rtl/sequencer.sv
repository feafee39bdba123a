// Start-up sequencer, band search, track and standby. Each band try presets vctl to the
// minimum delay, arms the PFD and reads the monitor's inner trips once the loop has settled,
// moving to a slower band on vctl_low and a faster one on vctl_high. Track watches the lock
// detector and the outer trips, and a loss of lock starts a new search from the current band.
module sequencer
  import kaytap_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       standby_request,
  input  logic       restart,
  input  logic       manual,
  input  logic [1:0] manual_band,
  input  logic       vctl_high,
  input  logic       vctl_low,
  input  logic       read,
  input  logic       loss,
  input  logic       lock_detected,
  output logic [1:0] band,
  output logic       preset,
  output logic       hold,
  output logic       pfd_en,
  output logic       line_en,
  output logic       search,
  output logic       track_enable,
  output logic       locked,
  output logic       fail,
  output logic       search_fail,
  output logic [1:0] fail_code,
  output logic       fallback,
  output logic       parked,
  output logic [2:0] state_code
);

  typedef enum logic [3:0] {
    RESET,
    PRESET,
    SETTLE,
    TRACK,
    LOCKED,
    ENTER,
    PARKED,
    EXIT,
    FAILED
  } state_t;

  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + EXIT_CYCLES + HOLD_RELEASE_CYCLES + PRESET_CYCLES + 1);

  state_t state;
  logic [COUNT_BITS-1:0] count;
  logic [1:0] step;
  logic came_up;
  logic resume_fail;

  logic tripped;
  assign tripped = read && (vctl_high || vctl_low);

  assign track_enable = state == TRACK || state == LOCKED;
  assign locked = state == LOCKED;
  assign fail = state == FAILED;
  assign parked = state == PARKED;
  assign search_fail = state == FAILED && fail_code != FAIL_NONE;

  always_comb
    case (state)
      RESET:                 state_code = STATE_RESET;
      PRESET:                state_code = STATE_PRESET;
      SETTLE:                state_code = STATE_SEARCH;
      TRACK:                 state_code = STATE_TRACK;
      LOCKED:                state_code = STATE_LOCKED;
      ENTER, PARKED, EXIT:   state_code = STATE_STANDBY;
      default:               state_code = STATE_FAIL;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= RESET;
      count <= '0;
      step <= '0;
      band <= 2'd0;
      preset <= 1'b1;
      hold <= 1'b1;
      pfd_en <= 1'b0;
      line_en <= 1'b1;
      search <= 1'b0;
      came_up <= 1'b0;
      fallback <= 1'b0;
      resume_fail <= 1'b0;
      fail_code <= FAIL_NONE;
    end else begin
      case (state)

        // First band of a new search
        RESET: begin
          state <= PRESET;
          count <= COUNT_BITS'(PRESET_CYCLES - 1);
          band <= manual ? manual_band : 2'd0;
          preset <= 1'b1;
          hold <= 1'b1;
          pfd_en <= 1'b0;
          search <= 1'b1;
          came_up <= 1'b0;
          fallback <= 1'b0;
          fail_code <= FAIL_NONE;
        end

        PRESET:
          if (restart) begin
            state <= RESET;
          end else if (count == '0) begin
            state <= SETTLE;
            count <= COUNT_BITS'(SETTLE_CYCLES - 1);
            preset <= 1'b0;
            hold <= 1'b0;
            pfd_en <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end

        // Decide on the band once the loop had time to slew across it
        SETTLE:
          if (restart) begin
            state <= RESET;
          end else if (count != '0) begin
            count <= count - 1'b1;
          end else if (!vctl_high && !vctl_low) begin
            state <= TRACK;
            search <= 1'b0;
          end else if (fallback || (vctl_low ? manual || band == 2'd3 : manual || band == 2'd0)) begin
            state <= FAILED;
            hold <= 1'b1;
            pfd_en <= 1'b0;
            search <= 1'b0;
            fail_code <= fallback ? FAIL_GAP : vctl_low ? FAIL_BELOW : FAIL_ABOVE;
          end else begin
            state <= PRESET;
            count <= COUNT_BITS'(PRESET_CYCLES - 1);
            preset <= 1'b1;
            hold <= 1'b1;
            pfd_en <= 1'b0;
            if (vctl_low) begin
              band <= band + 1'b1;
              came_up <= 1'b1;
            end else begin
              // Half a period lies between this band's inner high trip and the faster band's
              // inner low trip. That band, already refused once, is tried again on the outer trips.
              band <= band - 1'b1;
              fallback <= came_up;
              search <= !came_up;
            end
          end

        TRACK, LOCKED:
          if (restart) begin
            state <= RESET;
          end else if (standby_request) begin
            state <= ENTER;
            step <= 2'd0;
            resume_fail <= 1'b0;
            hold <= 1'b1;
          end else if (loss || tripped) begin
            state <= PRESET;
            count <= COUNT_BITS'(PRESET_CYCLES - 1);
            preset <= 1'b1;
            hold <= 1'b1;
            pfd_en <= 1'b0;
            search <= 1'b1;
            came_up <= 1'b0;
            fallback <= 1'b0;
          end else if (lock_detected) begin
            state <= LOCKED;
          end else begin
            state <= TRACK;
          end

        // Standby entry: hold, then pfd_en, then line_en, a cycle apart
        ENTER:
          if (step == 2'd0) begin
            step <= 2'd1;
            pfd_en <= 1'b0;
          end else begin
            state <= PARKED;
            line_en <= 1'b0;
          end

        PARKED:
          if (!standby_request) begin
            state <= EXIT;
            count <= COUNT_BITS'(EXIT_CYCLES - 1);
            step <= 2'd0;
            line_en <= 1'b1;
          end

        // Standby exit: the line and the dcc settle under hold, the PFD is armed, hold released
        EXIT:
          if (count != '0) begin
            count <= count - 1'b1;
          end else if (resume_fail) begin
            state <= FAILED;
          end else if (step == 2'd0) begin
            step <= 2'd1;
            count <= COUNT_BITS'(HOLD_RELEASE_CYCLES - 1);
            pfd_en <= 1'b1;
          end else begin
            state <= TRACK;
            hold <= 1'b0;
          end

        // Failed search: the line runs, the pump is held, until a restart
        FAILED:
          if (restart) begin
            state <= RESET;
          end else if (standby_request) begin
            state <= ENTER;
            step <= 2'd0;
            resume_fail <= 1'b1;
          end

        default:
          state <= RESET;

      endcase
    end

endmodule
