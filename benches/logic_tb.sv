// Self-checking testbench of the sequencer around the real-number model, with resets, power-down,
// requests and a ramp.

`timescale 1ns/1fs

module logic_tb;

  localparam real HALF_PERIOD      = 7.8125;   // ns, 64 MHz clock
  localparam int  LISTED           = 40;       // failure lines printed
  localparam real RAMP_START       = 0.66;     // V
  localparam real RAMP_STEP        = 0.5e-3;   // V per conversion, under half an LSB
  localparam int  RAMP_CONVERSIONS = 761;      // up to 1.04 V
  localparam int  POWER_ON_CLOCKS  = 320;
  localparam int  EN_RETIMING      = 2;        // clocks from en rising to the sequencer's release
  localparam int  IDLE_LATENCY     = 800;      // clocks from a request to valid, at most
  localparam int  BUSY_LATENCY     = 1520;
  localparam int  POWER_ON_LATENCY = POWER_ON_CLOCKS + 640;

  // CLOCK, RESET AND INPUT
  // en and start stay unknown until the first reset is asserted.
  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic en;
  logic start;
  real  vin   = 0.85;

  always #HALF_PERIOD clk = ~clk;

  // CONVERTER
  logic       comp, samp, ref_on, cal_p, xfer, cal_n, up, dn, clkc, valid;
  logic [7:0] data;

  voudac_seq sequencer (.clk, .rst_n, .en, .start, .comp, .samp, .ref_on, .cal_p, .xfer, .cal_n, .up,
                        .dn, .clkc, .data, .valid);
  voudac_model analog (.clk, .en, .vin, .samp, .ref_on, .cal_p, .xfer, .cal_n, .up, .dn, .clkc, .comp);

  wire [16:0] outputs = {samp, ref_on, cal_p, xfer, cal_n, up, dn, clkc, data, valid};

  // FAILURES
  int failures  = 0;
  int x_outputs = 0;
  int checks    = 0;

  // BENCH POSITION
  // The bench counts clocks from each release on its own. Clock 0 starts at the first edge after
  // rst_n rises, or at the third after en rises, and the first cycle 0 is the power-on cycle.
  // A cycle 0 goes on to cycle 1 when a request is pending and repeats otherwise.
  logic reset_seen = 1'b0;   // rst_n or en has been low once
  logic running    = 1'b0;   // released since the last assertion
  logic ramp_on    = 1'b0;   // the ramp runs from the next release
  int   releases   = 0;      // releases so far
  int   clock_index;
  int   conversion;          // from 1 after each release, counted as cycle 9 ends
  int   cycle;
  int   tick;
  logic power_on;
  logic pending;             // a request was read since cycle 1 last began

  // REQUESTS
  // A request read at a clock edge waits here until the conversion that serves it gives valid.
  // Requests read while one is already pending are served by the same conversion, sooner than
  // the first, so only the first is kept.
  int request_clocks [$];
  int request_limits [$];
  int requests = 0;

  task automatic take_request;
    requests = requests + 1;
    if (!pending) begin
      request_clocks.push_back(clock_index);
      if (power_on)
        request_limits.push_back(POWER_ON_LATENCY);
      else if (cycle == 0)
        request_limits.push_back(IDLE_LATENCY);
      else
        request_limits.push_back(BUSY_LATENCY);
      pending = 1'b1;
    end
  endtask

  always @(posedge clk)
    if (running) begin
      clock_index = clock_index + 1;
      if (clock_index == 0) begin
        conversion = 1;
        cycle      = 0;
        tick       = 0;
        power_on   = 1'b1;
        pending    = 1'b0;
      end else if (clock_index > 0) begin
        if (tick == (power_on ? POWER_ON_CLOCKS - 1 : 79)) begin
          tick = 0;
          if (cycle == 0) begin
            power_on = 1'b0;
            if (pending) begin
              cycle   = 1;
              pending = 1'b0;
            end
          end else if (cycle == 9) begin
            cycle      = 0;
            conversion = conversion + 1;
          end else
            cycle = cycle + 1;
        end else
          tick = tick + 1;
      end
      if (clock_index >= 0 && start === 1'b1)
        take_request();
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
    checks = checks + 1;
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

  // RESET AND POWER-DOWN EDGES
  // Requests still waiting are dropped with the reset.
  task automatic enter_reset;
    reset_seen = 1'b1;
    running    = 1'b0;
    clear_trackers();
    request_clocks.delete();
    request_limits.delete();
  endtask

  task automatic leave_reset(input int clocks_before);
    running     = 1'b1;
    releases    = releases + 1;
    clock_index = -1 - clocks_before;
    clear_trackers();
  endtask

  always @(negedge rst_n) enter_reset();
  always @(negedge en) enter_reset();

  always @(posedge rst_n)
    if (reset_seen && en === 1'b1)
      leave_reset(0);

  always @(posedge en)
    if (reset_seen && rst_n === 1'b1)
      leave_reset(EN_RETIMING);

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

  // REQUESTS SERVED
  // valid rises 640 clocks after its conversion's cycle 1 began, and that conversion serves
  // every request read before then, each exactly once.
  task automatic serve_requests;
    int served;
    served = 0;
    while (request_clocks.size() > 0 && request_clocks[0] < clock_index - 640) begin
      checks = checks + 1;
      if (clock_index - request_clocks[0] > request_limits[0])
        fail($sformatf("request at clock %0d served after %0d clocks, expected at most %0d",
                       request_clocks[0], clock_index - request_clocks[0], request_limits[0]));
      void'(request_clocks.pop_front());
      void'(request_limits.pop_front());
      served = served + 1;
    end
    if (served == 0)
      fail("a conversion without a request");
  endtask

  task automatic request_overdue;
    fail($sformatf("request at clock %0d not served within %0d clocks", request_clocks[0], request_limits[0]));
    void'(request_clocks.pop_front());
    void'(request_limits.pop_front());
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
      serve_requests();
      checks = checks + 2;
      if (decided != 8 || pulses != 7)
        fail($sformatf("valid after %0d decisions and %0d pulses, expected 8 and 7", decided, pulses));
      if (data !== decisions)
        fail($sformatf("data is %b, the decisions were %b", data, decisions));
      data_at_valid = data;
      if (ramp_on && conversion <= RAMP_CONVERSIONS) begin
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
    if (reset_seen && (!running || clock_index < 0)) begin
      checks = checks + 1;
      if (outputs !== 17'd0)
        check_low();
    end else if (running && clock_index >= 0) begin
      timing = {samp, ref_on, cal_p, xfer, cal_n, up | dn, clkc, valid};
      want   = power_on ? power_on_timing[tick] : normal_timing[cycle * 80 + tick];
      checks = checks + 4;
      if (timing !== want)
        report_timing(timing, want);

      if (cal_p_last !== (ref_before & ref_last & ref_on) || cal_n_last !== (xfer_before & xfer_last & xfer))
        report_nesting();

      if (request_clocks.size() > 0 && clock_index - request_clocks[0] > request_limits[0])
        request_overdue();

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
      if (ramp_on)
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

  task automatic wait_position(input int at_cycle, input int at_tick);
    do @(negedge clk);
    while (!(running && clock_index >= 0 && !power_on && cycle == at_cycle && tick == at_tick));
  endtask

  task automatic wait_clock(input int at_clock);
    do @(negedge clk);
    while (!(running && clock_index == at_clock));
  endtask

  // en falls and rises 3 ns after a falling edge, like the reset.
  task automatic power_down;
    #3 en = 1'b0;
    #1 check_low();
  endtask

  task automatic power_up(input int clocks);
    repeat (clocks) @(negedge clk);
    #3 en = 1'b1;
  endtask

  // A request is start high over exactly one rising edge, the one after the call.
  task automatic request;
    #3 start = 1'b1;
    @(negedge clk);
    #3 start = 1'b0;
  endtask

  // Waits for the last clock of a cycle, 9 or an idle 0, with no request pending, so that the
  // next edge starts an idle cycle 0.
  task automatic wait_idle_end;
    do @(negedge clk);
    while (!(running && clock_index >= 0 && !power_on && !pending && tick == 79
             && (cycle == 9 || cycle == 0)));
  endtask

  task automatic check_count(input int count, input int wanted, input string what);
    checks = checks + 1;
    if (count != wanted)
      fail($sformatf("%0d %s, expected %0d", count, what, wanted));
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
    checks = checks + 256 + ramp_count;
  endtask

  task automatic check_all_served;
    checks = checks + 1;
    if (request_clocks.size() > 0)
      fail($sformatf("%0d requests never served, the first from clock %0d", request_clocks.size(),
                     request_clocks[0]));
  endtask

  task automatic finish;
    $display("checks = %0d", checks);
    $display("requests = %0d", requests);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  endtask

  int first;                                      // clock 0 of the conversion under test
  int power_on_requests [3] = '{0, 161, 319};     // clocks of the power-on cycle 0

  initial begin
    // first assertion with en and start unknown, en low and high again inside it, then a reset
    // inside the power-on calibration, all with start held high
    repeat (2) @(negedge clk);
    assert_reset();
    @(negedge clk);
    power_down();
    power_up(1);
    start = 1'b1;
    release_reset(2);
    wait_for(1, 0, 150);
    assert_reset();
    release_reset(5);

    // two conversions, then a reset inside the 16-clock pulse of the third
    wait_for(3, 4, 10);
    check_count(valids, 2, "conversions before the reset at cycle 4");
    assert_reset();
    ramp_on = 1'b1;
    release_reset(3);

    // ramp over the whole range
    wait_for(RAMP_CONVERSIONS + 1, 0, 1);
    check_ramp();
    ramp_on = 1'b0;

    // POWER-DOWN
    // en falls inside the 64-clock pulse of a conversion, with start unknown while it is low,
    // then inside the power-on calibration's long CAL_N; each rise gives the power-on
    // calibration and conversions again.
    wait_for(conversion, 2, 30);
    power_down();
    start = 1'bx;
    repeat (6) @(negedge clk);
    start = 1'b1;
    power_up(2);
    wait_for(1, 0, 150);
    power_down();
    power_up(7);
    wait_for(3, 0, 0);
    check_count(valids, 2, "conversions after the power-on calibration");

    // en low while rst_n is low, and released in either order
    wait_for(3, 6, 3);
    assert_reset();
    power_down();
    release_reset(3);
    power_up(3);
    wait_for(2, 0, 0);
    check_count(valids, 1, "conversions after en rose last");
    wait_for(2, 5, 0);
    assert_reset();
    power_down();
    power_up(3);
    release_reset(3);
    wait_for(2, 0, 0);
    check_count(valids, 1, "conversions after rst_n rose last");

    // IDLE
    // start falls in cycle 5, so the conversion already requested is the last; then cycle 0
    // repeats with valid low.
    wait_for(2, 5, 0);
    #3 start = 1'b0;
    wait_for(4, 0, 0);
    repeat (400) @(negedge clk);
    check_count(valids, 3, "conversions once start fell");

    // requests during the power-on calibration, one at its first clock, one at its last and
    // one between, each after en rises with start low; then a request while en is low, which
    // is lost with the reset
    foreach (power_on_requests[index]) begin
      power_down();
      power_up(4);
      wait_clock(power_on_requests[index] - 1);
      request();
      wait_for(2, 0, 0);
      repeat (160) @(negedge clk);
      check_count(valids, 1, "conversions after a request in the power-on calibration");
    end
    power_down();
    repeat (2) @(negedge clk);
    request();
    power_up(3);
    wait_clock(POWER_ON_CLOCKS + 800);
    check_count(valids, 0, "conversions after a request while en was low");

    // one request at every clock of an idle cycle 0, right after a conversion or after up to
    // two whole idle cycles
    for (int at = 0; at < 80; at++) begin
      wait_idle_end();
      repeat (at + 80 * (at % 3)) @(negedge clk);
      request();
    end
    wait_idle_end();
    check_count(valids, 80, "conversions for 80 requests in idle cycles");

    // BUSY
    // one request at every clock of a conversion that was itself requested during the one
    // before. A request in its cycle 0 joins it, and one more at clock 400 keeps the chain.
    request();
    wait_position(5, 0);
    request();
    for (int at = 0; at < 800; at++) begin
      wait_position(9, 79);
      first = clock_index + 1;
      repeat (at) @(negedge clk);
      request();
      if (at < 80) begin
        wait_clock(first + 399);
        request();
      end
    end

    // en falls in the last conversion of the chain, with the next one requested
    wait_position(3, 0);
    request();
    wait_position(6, 0);
    power_down();
    power_up(5);
    wait_clock(POWER_ON_CLOCKS + 800);
    check_count(valids, 0, "conversions after en fell with a request pending");

    // en falls in an idle cycle 0 and rises with start held high: conversions at once
    wait_position(0, 50);
    power_down();
    #3 start = 1'b1;
    power_up(3);
    wait_for(3, 0, 0);
    check_count(valids, 2, "conversions after the last power-on calibration");
    #3 start = 1'b0;
    wait_idle_end();
    check_all_served();
    finish();
  end

  // TIME-OUT
  real limit_us = 40000.0;

  initial begin
    void'($value$plusargs("limit_us=%g", limit_us));
    #(limit_us * 1.0e3);
    fail($sformatf("time-out after %0g us", limit_us));
    finish();
  end

endmodule
