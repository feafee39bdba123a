// Register block on the clk_div register port; reads are registered, one cycle after the address
module registers
  import kaytap_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  // Control
  output logic       standby,
  output logic       restart,
  output logic       manual,
  output logic [1:0] manual_band,
  output logic [1:0] pump_code,
  output logic [3:0] pi_code0,
  output logic [3:0] pi_code1,
  output logic [3:0] pi_code2,
  output logic [3:0] pi_code3,

  // Status
  input  logic [2:0] state_code,
  input  logic       locked,
  input  logic       search_fail,
  input  logic [1:0] band,
  input  logic       fallback,
  input  logic [1:0] fail_code,
  input  logic       vctl_high,
  input  logic       vctl_low,
  input  logic       early,
  input  logic       outside,
  input  logic       harmonic
);

  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_BAND = 4'h1;
  localparam logic [3:0] ADDR_PUMP = 4'h2;
  localparam logic [3:0] ADDR_PI0 = 4'h3;
  localparam logic [3:0] ADDR_PI1 = 4'h4;
  localparam logic [3:0] ADDR_PI2 = 4'h5;
  localparam logic [3:0] ADDR_PI3 = 4'h6;
  localparam logic [3:0] ADDR_STATUS = 4'h7;
  localparam logic [3:0] ADDR_DETAIL = 4'h8;

  // Writes; restart is a one-cycle pulse and reads back as 0
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      standby <= 1'b0;
      restart <= 1'b0;
      manual <= 1'b0;
      manual_band <= 2'd0;
      pump_code <= 2'd1;
      pi_code0 <= 4'd0;
      pi_code1 <= 4'd0;
      pi_code2 <= 4'd0;
      pi_code3 <= 4'd0;
    end else begin
      restart <= reg_we && reg_addr == ADDR_CONTROL && reg_wdata[1];
      if (reg_we)
        case (reg_addr)
          ADDR_CONTROL: begin
            standby <= reg_wdata[0];
            manual <= reg_wdata[2];
          end
          ADDR_BAND: manual_band <= reg_wdata[1:0];
          ADDR_PUMP: pump_code <= reg_wdata[1:0];
          ADDR_PI0: pi_code0 <= reg_wdata[3:0];
          ADDR_PI1: pi_code1 <= reg_wdata[3:0];
          ADDR_PI2: pi_code2 <= reg_wdata[3:0];
          ADDR_PI3: pi_code3 <= reg_wdata[3:0];
          default: ;
        endcase
    end

  // Reads
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= 8'd0;
    else
      case (reg_addr)
        ADDR_CONTROL: reg_rdata <= {5'd0, manual, 1'b0, standby};
        ADDR_BAND: reg_rdata <= {6'd0, manual_band};
        ADDR_PUMP: reg_rdata <= {6'd0, pump_code};
        ADDR_PI0: reg_rdata <= {4'd0, pi_code0};
        ADDR_PI1: reg_rdata <= {4'd0, pi_code1};
        ADDR_PI2: reg_rdata <= {4'd0, pi_code2};
        ADDR_PI3: reg_rdata <= {4'd0, pi_code3};
        ADDR_STATUS: reg_rdata <= {fallback, band, search_fail, locked, state_code};
        ADDR_DETAIL: reg_rdata <= {1'b0, harmonic, outside, early, vctl_low, vctl_high, fail_code};
        default: reg_rdata <= 8'd0;
      endcase

endmodule
