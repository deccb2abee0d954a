// Self-checking testbench of the sequencer around the real-number model, with resets and a ramp.

`timescale 1ns/1fs

module logic_tb;

  localparam real HALF_PERIOD      = 7.8125;   // ns, 64 MHz clock
  localparam int  LISTED           = 40;       // failure lines printed
  localparam real RAMP_START       = 0.66;     // V
  localparam real RAMP_STEP        = 0.5e-3;   // V per conversion, under half an LSB
  localparam int  RAMP_CONVERSIONS = 761;      // up to 1.04 V
  localparam int  POWER_ON_CLOCKS  = 320;

  // CLOCK, RESET AND INPUT
  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  real  vin   = 0.85;

  always #HALF_PERIOD clk = ~clk;

  // CONVERTER
  logic       comp, samp, ref_on, cal_p, xfer, cal_n, up, dn, clkc, valid;
  logic [7:0] data;

  voudac_seq sequencer (.clk, .rst_n, .comp, .samp, .ref_on, .cal_p, .xfer, .cal_n, .up, .dn,
                        .clkc, .data, .valid);
  voudac_model analog (.clk, .vin, .samp, .ref_on, .cal_p, .xfer, .cal_n, .up, .dn, .clkc, .comp);

  wire [16:0] outputs = {samp, ref_on, cal_p, xfer, cal_n, up, dn, clkc, data, valid};

  // FAILURES
  int failures  = 0;
  int x_outputs = 0;

  // BENCH POSITION
  // The bench counts clocks from each reset release on its own. Clock 0 starts at the first
  // edge after the release, and the first conversion's cycle 0 is the power-on cycle.
  logic reset_seen = 1'b0;   // rst_n has been asserted once
  logic running    = 1'b0;   // released since the last assertion
  int   releases   = 0;      // reset releases so far
  int   clock_index;
  int   conversion;          // from 1 after each release
  int   cycle;
  int   tick;
  logic power_on;

  always @(posedge clk)
    if (running) begin
      clock_index = clock_index + 1;
      if (clock_index == 0) begin
        conversion = 1;
        cycle      = 0;
        tick       = 0;
        power_on   = 1'b1;
      end else if (tick == (power_on ? POWER_ON_CLOCKS - 1 : 79)) begin
        tick     = 0;
        power_on = 1'b0;
        if (cycle == 9) begin
          cycle      = 0;
          conversion = conversion + 1;
        end else
          cycle = cycle + 1;
      end else
        tick = tick + 1;
    end

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= LISTED) begin
      if (!running)
        $display("fail at %0.3f ns, in reset: %s", $realtime, what);
      else if (clock_index < 0)
        $display("fail at %0.3f ns, before the first clock after release %0d: %s", $realtime, releases, what);
      else
        $display("fail at %0.3f ns, release %0d conversion %0d cycle %0d clock %0d: %s", $realtime,
                 releases, conversion, cycle, tick, what);
    end
    if (failures == LISTED + 1)
      $display("further failures are counted but not listed");
  endtask

  task automatic compare(input string name, input logic value, input logic wanted);
    if (value !== wanted)
      fail($sformatf("%s is %b, expected %b", name, value, wanted));
  endtask

  task automatic check_low;
    compare("samp", samp, 1'b0);
    compare("ref_on", ref_on, 1'b0);
    compare("cal_p", cal_p, 1'b0);
    compare("xfer", xfer, 1'b0);
    compare("cal_n", cal_n, 1'b0);
    compare("up", up, 1'b0);
    compare("dn", dn, 1'b0);
    compare("clkc", clkc, 1'b0);
    compare("valid", valid, 1'b0);
    if (data !== 8'd0)
      fail($sformatf("data is %b, expected 0", data));
  endtask

  // UNKNOWN OUTPUT BITS
  function automatic int unknown_bits(input logic [16:0] bits);
    int count;
    count = 0;
    for (int index = 0; index < 17; index++)
      if (bits[index] !== 1'b0 && bits[index] !== 1'b1)
        count = count + 1;
    return count;
  endfunction

  always @(clk)
    if (reset_seen && ^outputs === 1'bx)
      x_outputs = x_outputs + unknown_bits(outputs);

  // TRACKERS
  logic       ref_before, ref_last, cal_p_last;   // clocks k-2 and k-1
  logic       xfer_before, xfer_last, cal_n_last;
  logic       up_last, dn_last, clkc_last, valid_last, samp_last;
  int         up_length, dn_length, valid_length;
  int         pulses;                             // in this conversion
  int         pulse_width;                        // of the pulse running now
  logic [7:0] decisions;                          // first decision in decisions[7]
  int         decided;
  int         read_at;                            // clock at whose middle comp is read, or -1
  logic [7:0] data_at_valid;
  int         valids;                             // since the last release

  task automatic clear_trackers;
    {ref_before, ref_last, cal_p_last, xfer_before, xfer_last, cal_n_last} = '0;
    {up_last, dn_last, clkc_last, valid_last, samp_last} = '0;
    up_length    = 0;
    dn_length    = 0;
    valid_length = 0;
    pulses       = 0;
    pulse_width  = 0;
    decisions    = '0;
    decided      = 0;
    read_at      = -1;
    valids       = 0;
  endtask

  initial clear_trackers();

  // RESET EDGES
  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    running    = 1'b0;
    clear_trackers();
  end

  always @(posedge rst_n)
    if (reset_seen) begin
      running     = 1'b1;
      releases    = releases + 1;
      clock_index = -1;
      clear_trackers();
    end

  // EXPECTED TIMING
  // Tables of {samp, ref_on, cal_p, xfer, cal_n, up or dn, clkc, valid} for each clock of the
  // power-on cycle 0 and of a normal conversion, filled once.
  logic [7:0] power_on_timing [POWER_ON_CLOCKS];
  logic [7:0] normal_timing [800];

  function automatic logic between(input int value, input int low, input int high);
    return value >= low && value <= high;
  endfunction

  function automatic logic [7:0] expected(input logic first, input int at_cycle, input int at_tick);
    logic want_samp, want_ref, want_cal_p, want_xfer, want_cal_n, want_pulse, want_clkc, want_valid;
    if (first) begin
      want_samp  = at_tick <= 318;
      want_ref   = between(at_tick, 1, 78) || between(at_tick, 241, 278);
      want_cal_p = between(at_tick, 2, 77) || between(at_tick, 242, 277);
      want_xfer  = between(at_tick, 79, 238) || between(at_tick, 279, 317);
      want_cal_n = between(at_tick, 80, 237) || between(at_tick, 280, 316);
    end else begin
      want_samp  = at_cycle == 0 && at_tick <= 78;
      want_ref   = at_cycle == 0 && between(at_tick, 1, 38);
      want_cal_p = at_cycle == 0 && between(at_tick, 2, 37);
      want_xfer  = at_cycle == 0 && between(at_tick, 39, 77);
      want_cal_n = at_cycle == 0 && between(at_tick, 40, 76);
    end
    want_pulse = between(at_cycle, 2, 8) && at_tick >= 2 && at_tick < 2 + (64 >> (at_cycle - 2));
    want_clkc  = between(at_cycle, 1, 8) && at_tick >= 72;
    want_valid = at_cycle == 9;
    return {want_samp, want_ref, want_cal_p, want_xfer, want_cal_n, want_pulse, want_clkc, want_valid};
  endfunction

  initial begin
    for (int index = 0; index < POWER_ON_CLOCKS; index++)
      power_on_timing[index] = expected(1'b1, 0, index);
    for (int index = 0; index < 800; index++)
      normal_timing[index] = expected(1'b0, index / 80, index % 80);
  end

  function automatic string timing_name(input int position);
    case (position)
      7: return "samp";
      6: return "ref_on";
      5: return "cal_p";
      4: return "xfer";
      3: return "cal_n";
      2: return "up or dn";
      1: return "clkc";
      default: return "valid";
    endcase
  endfunction

  task automatic report_timing(input logic [7:0] timing, input logic [7:0] want);
    for (int position = 7; position >= 0; position--)
      if (timing[position] !== want[position])
        fail($sformatf("%s is %b, expected %b", timing_name(position), timing[position], want[position]));
  endtask

  // HOLD SWITCHES INSIDE THEIR STEERING
  // At clock k the hold switch of clock k-1 must be high exactly when its steering signal is
  // high on clocks k-2, k-1 and k, which nests it one clock inside at each end.
  task automatic report_nesting;
    if (cal_p_last !== (ref_before & ref_last & ref_on))
      fail($sformatf("cal_p was %b on the last clock, with ref_on %b%b%b on the last three",
                     cal_p_last, ref_before, ref_last, ref_on));
    if (cal_n_last !== (xfer_before & xfer_last & xfer))
      fail($sformatf("cal_n was %b on the last clock, with xfer %b%b%b on the last three",
                     cal_n_last, xfer_before, xfer_last, xfer));
  endtask

  // PULSES
  // Falls are judged before rises, on the lengths counted up to the last clock.
  task automatic pulse_edges;
    if (up_last === 1'b1 && up !== 1'b1) begin
      if (up_length != pulse_width)
        fail($sformatf("up pulse of %0d clocks, expected %0d", up_length, pulse_width));
      up_length = 0;
    end
    if (dn_last === 1'b1 && dn !== 1'b1) begin
      if (dn_length != pulse_width)
        fail($sformatf("dn pulse of %0d clocks, expected %0d", dn_length, pulse_width));
      dn_length = 0;
    end

    if ((up === 1'b1 && up_last !== 1'b1) || (dn === 1'b1 && dn_last !== 1'b1)) begin
      if (pulses >= 7)
        fail("more than seven pulses in a conversion");
      else if (cycle != 2 + pulses || tick != 2)
        fail($sformatf("pulse %0d of the conversion starts here, expected at cycle %0d clock 2",
                       pulses + 1, 2 + pulses));
      if (decided != pulses + 1)
        fail($sformatf("pulse %0d follows %0d decisions, expected %0d", pulses + 1, decided, pulses + 1));
      else if (up !== ~decisions[8 - decided] || dn !== decisions[8 - decided])
        fail($sformatf("pulse up %b dn %b after a decision of %b", up, dn, decisions[8 - decided]));
      pulse_width = 64 >> pulses;
      pulses      = pulses + 1;
    end
  endtask

  // DECISIONS
  // The sequencer reads comp on the edge six clocks after clkc rises, which is the value comp
  // holds through the clock before that edge.
  task automatic read_decision;
    if (decided >= 8)
      fail("more than eight decisions in a conversion");
    else
      decisions[7 - decided] = comp;
    decided = decided + 1;
    read_at = -1;
  endtask

  task automatic clkc_rise;
    if (read_at >= 0)
      fail("clkc rises again before the last decision is read");
    read_at = clock_index + 5;
  endtask

  // OUTPUT AND VALID
  logic [7:0] ramp_codes [RAMP_CONVERSIONS];
  int         ramp_count = 0;

  task automatic valid_edge;
    if (valid_last === 1'b1) begin
      if (valid_length != 80)
        fail($sformatf("valid high for %0d clocks, expected 80", valid_length));
      valid_length = 0;
    end
    if (valid === 1'b1) begin
      valids = valids + 1;
      if (decided != 8 || pulses != 7)
        fail($sformatf("valid after %0d decisions and %0d pulses, expected 8 and 7", decided, pulses));
      if (data !== decisions)
        fail($sformatf("data is %b, the decisions were %b", data, decisions));
      data_at_valid = data;
      if (releases == 3 && conversion <= RAMP_CONVERSIONS) begin
        ramp_codes[conversion - 1] = data;
        ramp_count = ramp_count + 1;
      end
    end
  endtask

  // CHECKS AT THE MIDDLE OF EVERY CLOCK
  // The common path is a few comparisons, and a task runs only on an edge or a failure, to
  // keep the ramp fast in Icarus.
  logic [7:0] timing;
  logic [7:0] want;

  always @(negedge clk) begin
    if (reset_seen && !running) begin
      if (outputs !== 17'd0)
        check_low();
    end else if (running && clock_index >= 0) begin
      timing = {samp, ref_on, cal_p, xfer, cal_n, up | dn, clkc, valid};
      want   = power_on ? power_on_timing[tick] : normal_timing[cycle * 80 + tick];
      if (timing !== want)
        report_timing(timing, want);

      if (cal_p_last !== (ref_before & ref_last & ref_on) || cal_n_last !== (xfer_before & xfer_last & xfer))
        report_nesting();

      if (up === 1'b1 && dn === 1'b1)
        fail("up and dn are high together");
      if ((up === 1'b1 || dn === 1'b1) && samp !== 1'b0)
        fail("a pulse while samp is high");
      if (up !== up_last || dn !== dn_last)
        pulse_edges();
      if (up === 1'b1) up_length = up_length + 1;
      if (dn === 1'b1) dn_length = dn_length + 1;

      if (clock_index == read_at)
        read_decision();
      if (clkc === 1'b1 && clkc_last !== 1'b1)
        clkc_rise();

      if (valid !== valid_last)
        valid_edge();
      if (valid === 1'b1) begin
        valid_length = valid_length + 1;
        if (data !== data_at_valid)
          fail($sformatf("data changes from %b to %b while valid", data_at_valid, data));
      end

      // a new conversion starts with samp
      if (samp === 1'b1 && samp_last !== 1'b1) begin
        pulses    = 0;
        decided   = 0;
        decisions = '0;
      end
    end

    {ref_before, ref_last, cal_p_last} = {ref_last, ref_on, cal_p};
    {xfer_before, xfer_last, cal_n_last} = {xfer_last, xfer, cal_n};
    {up_last, dn_last, clkc_last, valid_last, samp_last} = {up, dn, clkc, valid, samp};
  end

  // INPUT
  // VIN is set at the middle of clock 0 of each conversion, long before samp falls.
  always @(negedge clk)
    if (running && clock_index >= 0 && cycle == 0 && tick == 0) begin
      if (releases == 3)
        vin = RAMP_START + RAMP_STEP * (conversion - 1);
      else
        vin = conversion % 2 ? 0.80 : 0.93;
    end

  // SCENARIO
  // Each reset is asserted and released 3 ns after a falling edge, away from the rising edges.
  task automatic assert_reset;
    #3 rst_n = 1'b0;
    #1 check_low();
  endtask

  task automatic release_reset(input int clocks);
    repeat (clocks) @(negedge clk);
    #3 rst_n = 1'b1;
  endtask

  task automatic wait_for(input int at_conversion, input int at_cycle, input int at_tick);
    do @(negedge clk);
    while (!(running && clock_index >= 0 && conversion == at_conversion && cycle == at_cycle
             && tick == at_tick));
  endtask

  task automatic check_ramp;
    bit seen [256];
    if (ramp_count != RAMP_CONVERSIONS)
      fail($sformatf("ramp gave %0d codes, expected %0d", ramp_count, RAMP_CONVERSIONS));
    for (int index = 0; index < ramp_count; index++) begin
      seen[ramp_codes[index]] = 1'b1;
      if (index > 0 && ramp_codes[index] < ramp_codes[index - 1])
        fail($sformatf("ramp code %0d at %0.4f V follows %0d at %0.4f V", ramp_codes[index],
                       RAMP_START + RAMP_STEP * index, ramp_codes[index - 1],
                       RAMP_START + RAMP_STEP * (index - 1)));
    end
    if (!seen[0])
      fail("ramp never reaches code 0");
    if (!seen[255])
      fail("ramp never reaches code 255");
    for (int code = 1; code < 255; code++)
      if (!seen[code])
        fail($sformatf("ramp misses code %0d", code));
  endtask

  task automatic finish;
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  endtask

  initial begin
    // first assertion, then a reset inside the power-on calibration
    repeat (2) @(negedge clk);
    assert_reset();
    release_reset(4);
    wait_for(1, 0, 150);
    assert_reset();
    release_reset(5);

    // two conversions, then a reset inside the 16-clock pulse of the third
    wait_for(3, 4, 10);
    if (valids != 2)
      fail($sformatf("%0d conversions before the reset at cycle 4, expected 2", valids));
    assert_reset();
    release_reset(3);

    // ramp over the whole range
    wait_for(RAMP_CONVERSIONS + 1, 0, 1);
    check_ramp();
    finish();
  end

  // TIME-OUT
  real limit_us = 20000.0;

  initial begin
    void'($value$plusargs("limit_us=%g", limit_us));
    #(limit_us * 1.0e3);
    fail($sformatf("time-out after %0g us", limit_us));
    finish();
  end

endmodule
