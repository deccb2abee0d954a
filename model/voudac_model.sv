// Real-number model of Voudac's analog part: the DAC capacitor, its two mirrors and the comparator.

`timescale 1ns/1ps

module voudac_model (
  input  logic clk,
  input  logic en,
  input  real  vin,
  input  logic samp,
  input  logic ref_on,
  input  logic cal_p,
  input  logic xfer,
  input  logic cal_n,
  input  logic up,
  input  logic dn,
  input  logic clkc,
  output logic comp
);

  // PARAMETERS
  // Fitted from block runs at one corner (python/voudac/fit.py) and given as plusargs; the
  // defaults are the extracted core at tt.
  real vcm         = 0.85;       // V, reference input of the comparator
  real s_p         = 1.185e-3;   // V per clock, P mirror into CAP
  real b_p         = 0.0;        // V per P pulse, net of a cycle's droop
  real s_n         = 1.187e-3;   // V per clock, N mirror out of CAP
  real b_n         = 0.0;        // V per N pulse, net of a cycle's droop
  real droop       = 0.0;        // V/s on CAP in hold
  real settle      = 0.0;        // fraction of the sampled step left when samp falls
  real inject_lo   = 0.0;        // V, step as the gate opens, CAP at 0.69 V
  real inject_hi   = 0.0;        // V, the same at 1.01 V
  real trip        = -5.0e-3;    // V, CAP - VCM at which decisions change
  real sigma       = 100.0e-6;   // V rms, .noise estimate of the comparator
  integer seed     = 1;

  initial begin
    void'($value$plusargs("vcm=%g", vcm));
    void'($value$plusargs("s_p=%g", s_p));
    void'($value$plusargs("b_p=%g", b_p));
    void'($value$plusargs("s_n=%g", s_n));
    void'($value$plusargs("b_n=%g", b_n));
    void'($value$plusargs("droop=%g", droop));
    void'($value$plusargs("settle=%g", settle));
    void'($value$plusargs("inject_lo=%g", inject_lo));
    void'($value$plusargs("inject_hi=%g", inject_hi));
    void'($value$plusargs("trip=%g", trip));
    void'($value$plusargs("sigma=%g", sigma));
    void'($value$plusargs("seed=%d", seed));
  end

  // DAC CAPACITOR
  // ref_on, cal_p, xfer and cal_n steer and calibrate the mirrors away from CAP. The pulse fit
  // holds the calibrated currents, so these controls move nothing here.
  real    cap       = 0.85;
  real    cap_start = 0.85;          // CAP as the gate closes
  realtime last     = 0;             // time of the last update of cap
  integer up_clocks = 0;
  integer dn_clocks = 0;

  // hold droop since the last update
  task automatic hold;
    cap  = cap + droop * ($realtime - last) * 1.0e-9;
    last = $realtime;
  endtask

  // SAMPLING
  // CAP follows VIN through the gate and keeps a fraction of the step it had to make, then
  // takes the gate's charge as it opens, which varies linearly over the input range.
  always @(posedge samp) begin
    hold();
    cap_start = cap;
  end

  always @(negedge samp) begin
    cap  = vin + settle * (cap_start - vin) + inject_lo + (inject_hi - inject_lo) * (vin - 0.69) / 0.32;
    last = $realtime;
  end

  // PULSES
  // Each mirror's pulse is counted in clocks and moves CAP by S*T + B when it ends. The count
  // reads up and dn before the sequencer's edge updates them.
  always @(posedge clk) begin
    if (up) up_clocks = up_clocks + 1;
    if (dn) dn_clocks = dn_clocks + 1;
  end

  always @(negedge up) begin
    hold();
    cap       = cap + s_p * up_clocks + b_p;
    up_clocks = 0;
  end

  always @(negedge dn) begin
    hold();
    cap       = cap - s_n * dn_clocks + b_n;
    dn_clocks = 0;
  end

  // COMPARATOR
  // One decision at each rise of clkc, on CAP - VCM against the trip point with Gaussian noise.
  // The pulse fit already holds what a decision leaves on CAP, and the tail reset makes the
  // first decision of a conversion leave the same as any other, so nothing is added here.
  initial comp = 1'b0;

  always @(posedge clkc)
    if (en) begin
      hold();
      comp <= cap - vcm - trip + sigma * $dist_normal(seed, 0, 1000000) * 1.0e-6 > 0.0;
    end

  // POWER-DOWN
  // en low stops the mirrors and the comparator, whose latch rests low. The sequencer holds
  // every control low meanwhile, so CAP only droops.
  always @(negedge en)
    comp <= 1'b0;

endmodule
