// Lock detection from the lock sampler's synchronised outputs. Every READ_CYCLES the
// sticky outside flag is captured by its synchroniser and cleared by an outside_clear pulse
// in the next cycle, and the captured value is read two cycles later. LOCK_CYCLES clean
// reads in a row assert locked; LOSS_READS outside reads in a row, or one harmonic read,
// raise loss for a cycle and drop locked.
module lock_detect
  import kaytap_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic outside,
  input  logic harmonic,
  output logic outside_clear,
  output logic read,
  output logic locked,
  output logic loss
);

  localparam int PHASE_BITS = $clog2(READ_CYCLES);
  localparam logic [PHASE_BITS-1:0] CAPTURE_PHASE = PHASE_BITS'(READ_CYCLES - 1);
  localparam logic [PHASE_BITS-1:0] READ_PHASE = PHASE_BITS'(1);

  localparam int CLEAN_BITS = $clog2(LOCK_CYCLES + 1);
  localparam int OUTSIDE_BITS = $clog2(LOSS_READS + 1);
  localparam logic [CLEAN_BITS-1:0] LAST_CLEAN = CLEAN_BITS'(LOCK_CYCLES - 1);
  localparam logic [OUTSIDE_BITS-1:0] LAST_OUTSIDE = OUTSIDE_BITS'(LOSS_READS - 1);

  logic [PHASE_BITS-1:0] phase;
  logic primed;
  logic [CLEAN_BITS-1:0] clean_reads;
  logic [OUTSIDE_BITS-1:0] outside_reads;

  // A read only counts once a capture was taken since enable
  assign read = enable && primed && phase == READ_PHASE;

  // Read schedule
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= '0;
      primed <= 1'b0;
      outside_clear <= 1'b1;
    end else if (!enable) begin
      phase <= '0;
      primed <= 1'b0;
      outside_clear <= 1'b1;
    end else begin
      phase <= phase == CAPTURE_PHASE ? '0 : phase + 1'b1;
      outside_clear <= phase == CAPTURE_PHASE;
      if (phase == CAPTURE_PHASE)
        primed <= 1'b1;
    end

  // Lock and loss counts
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clean_reads <= '0;
      outside_reads <= '0;
      locked <= 1'b0;
      loss <= 1'b0;
    end else if (!enable) begin
      clean_reads <= '0;
      outside_reads <= '0;
      locked <= 1'b0;
      loss <= 1'b0;
    end else begin
      loss <= 1'b0;
      if (read) begin
        if (harmonic) begin
          clean_reads <= '0;
          outside_reads <= '0;
          locked <= 1'b0;
          loss <= 1'b1;
        end else if (outside) begin
          clean_reads <= '0;
          if (outside_reads == LAST_OUTSIDE) begin
            outside_reads <= '0;
            locked <= 1'b0;
            loss <= 1'b1;
          end else begin
            outside_reads <= outside_reads + 1'b1;
          end
        end else begin
          outside_reads <= '0;
          if (!locked) begin
            if (clean_reads == LAST_CLEAN) begin
              clean_reads <= '0;
              locked <= 1'b1;
            end else begin
              clean_reads <= clean_reads + 1'b1;
            end
          end
        end
      end
    end

endmodule
