`timescale 1ns / 1ps

// Unknown output bits of kaytap_logic during and after reset, inputs driven
module reset_tb;

  localparam real HALF_PERIOD = 5.0;
  localparam int WIDTH = 43;

  logic clk_div = 1'b0;
  logic rst_n = 1'b1;
  logic standby = 1'b0;
  logic vctl_high = 1'b0;
  logic vctl_low = 1'b1;
  logic early = 1'b1;
  logic outside = 1'b1;
  logic harmonic = 1'b0;
  logic [3:0] reg_addr = 4'h7;
  logic [7:0] reg_wdata = 8'h00;
  logic reg_we = 1'b0;

  logic [7:0] reg_rdata;
  logic [1:0] band, pump_code;
  logic preset, hold, pfd_en, line_en, outside_clear, search, clock_stop, locked, fail;
  logic [3:0] pi_code0, pi_code1, pi_code2, pi_code3;

  kaytap_logic dut (.*);

  wire [WIDTH-1:0] outputs = {reg_rdata, band, pump_code, preset, hold, pfd_en, line_en, outside_clear,
                              search, pi_code0, pi_code1, pi_code2, pi_code3, clock_stop, locked, fail};

  logic [WIDTH-1:0] ever_unknown = '0;
  int samples = 0;

  task automatic sample(input string label);
    int unknown;
    unknown = 0;
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        ever_unknown[i] = 1'b1;
      end
    samples++;
    $display("sample %s at %0t ps: %0d unknown, outputs %b", label, $time, unknown, outputs);
  endtask

  always #(HALF_PERIOD) clk_div = ~clk_div;

  initial begin
    int total;

    // Reset asserted between clock edges acts at once
    #1 rst_n = 1'b0;
    #1 sample("assert");

    repeat (4) begin
      @(negedge clk_div);
      sample("reset");
    end

    // Released off the clock edge, as a pin would be
    #2 rst_n = 1'b1;
    repeat (8) begin
      @(negedge clk_div);
      sample("run");
    end

    // A register read after the release
    reg_addr = 4'h2;
    repeat (2) begin
      @(negedge clk_div);
      sample("read");
    end

    total = 0;
    for (int i = 0; i < WIDTH; i++)
      total += ever_unknown[i];
    $display("samples = %0d", samples);
    $display("unknown_bits = %0d", total);
    $finish;
  end

endmodule
