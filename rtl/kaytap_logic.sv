// Logic of kaytap on clk_div: synchronisers, sequencer, lock detection and registers
module kaytap_logic (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       standby,

  // From the transistors
  input  logic       vctl_high,
  input  logic       vctl_low,
  input  logic       early,
  input  logic       outside,
  input  logic       harmonic,

  // Register port
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  // To the transistors
  output logic [1:0] band,
  output logic [1:0] pump_code,
  output logic       preset,
  output logic       hold,
  output logic       pfd_en,
  output logic       line_en,
  output logic       outside_clear,
  output logic       search,
  output logic [3:0] pi_code0,
  output logic [3:0] pi_code1,
  output logic [3:0] pi_code2,
  output logic [3:0] pi_code3,
  output logic       clock_stop,

  // Status pins
  output logic       locked,
  output logic       fail
);

  logic rst_n_sync;
  logic standby_pin, vctl_high_s, vctl_low_s, early_s, outside_s, harmonic_s;
  logic standby_bit, restart, manual;
  logic [1:0] manual_band;
  logic read, loss, lock_detected, track_enable;
  logic search_fail, fallback;
  logic [1:0] fail_code;
  logic [2:0] state_code;
  logic parked;

  reset_sync u_reset (.clk(clk_div), .rst_n, .rst_n_sync);

  // Synchronisers
  sync2 u_sync_standby (.clk(clk_div), .rst_n(rst_n_sync), .d(standby), .q(standby_pin));
  sync2 u_sync_high (.clk(clk_div), .rst_n(rst_n_sync), .d(vctl_high), .q(vctl_high_s));
  sync2 u_sync_low (.clk(clk_div), .rst_n(rst_n_sync), .d(vctl_low), .q(vctl_low_s));
  sync2 u_sync_early (.clk(clk_div), .rst_n(rst_n_sync), .d(early), .q(early_s));
  sync2 u_sync_outside (.clk(clk_div), .rst_n(rst_n_sync), .d(outside), .q(outside_s));
  sync2 u_sync_harmonic (.clk(clk_div), .rst_n(rst_n_sync), .d(harmonic), .q(harmonic_s));

  sequencer u_sequencer (
    .clk(clk_div),
    .rst_n(rst_n_sync),
    .standby_request(standby_pin || standby_bit),
    .restart,
    .manual,
    .manual_band,
    .vctl_high(vctl_high_s),
    .vctl_low(vctl_low_s),
    .read,
    .loss,
    .lock_detected,
    .band,
    .preset,
    .hold,
    .pfd_en,
    .line_en,
    .search,
    .track_enable,
    .locked,
    .fail,
    .search_fail,
    .fail_code,
    .fallback,
    .parked,
    .state_code
  );

  // Divider clock stop
  // Only a standby from the pin may stop clk_div, because the pin restarts it through the
  // transistors, while clearing the register bit would need the clock. The flop keeps
  // clock_stop glitch-free and puts its rise just after a clk_div rising edge.
  always_ff @(posedge clk_div or negedge rst_n_sync)
    if (!rst_n_sync)
      clock_stop <= 1'b0;
    else
      clock_stop <= parked && standby_pin;

  lock_detect u_lock (
    .clk(clk_div),
    .rst_n(rst_n_sync),
    .enable(track_enable),
    .outside(outside_s),
    .harmonic(harmonic_s),
    .outside_clear,
    .read,
    .locked(lock_detected),
    .loss
  );

  registers u_registers (
    .clk(clk_div),
    .rst_n(rst_n_sync),
    .reg_addr,
    .reg_wdata,
    .reg_we,
    .reg_rdata,
    .standby(standby_bit),
    .restart,
    .manual,
    .manual_band,
    .pump_code,
    .pi_code0,
    .pi_code1,
    .pi_code2,
    .pi_code3,
    .state_code,
    .locked,
    .search_fail,
    .band,
    .fallback,
    .fail_code,
    .vctl_high(vctl_high_s),
    .vctl_low(vctl_low_s),
    .early(early_s),
    .outside(outside_s),
    .harmonic(harmonic_s)
  );

endmodule
