// This sequencer runs the sampling, binary search and output of the converter.

module voudac_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,         // low: held as in reset, with or without a clock
  input  logic       start,      // conversion request, read at every rising edge
  input  logic       comp,
  output logic       samp,
  output logic       ref_on,     // ref: P steered to the IREF pin (ref is a keyword)
  output logic       cal_p,
  output logic       xfer,
  output logic       cal_n,
  output logic       up,
  output logic       dn,
  output logic       clkc,
  output logic [7:0] data,
  output logic       valid
);

  // POWER-DOWN
  // en low clears every flip-flop at once. Its rise is retimed by two flip-flops, so the rest
  // leave reset just after a clock edge at whatever phase en rises, and the power-on cycle 0
  // starts on the third edge.
  logic enable_meta;
  logic enable;
  logic clear_n;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      enable_meta <= 1'b0;
      enable      <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable      <= enable_meta;
    end
  end

  assign clear_n = rst_n && enable;

  // COUNTERS
  // After reset the counters rest on the last clock of cycle 9, so the first edge starts
  // cycle 0. A cycle 0 goes on to cycle 1 only with a request latched, and repeats otherwise.
  logic [8:0] tick;                    // clock within the cycle
  logic [3:0] cycle;                   // cycle within the conversion
  logic       power_on;                // the first cycle 0 after reset lasts 320 clocks
  logic       request;                 // start seen since cycle 1 last began
  logic [7:0] decisions;               // latest bit in decisions[0]

  logic [8:0] tick_next;
  logic [3:0] cycle_next;
  logic [8:0] last_tick;
  logic       cycle_end;
  logic       power_on_next;

  assign last_tick     = (cycle == 4'd0 && power_on) ? 9'd319 : 9'd79;
  assign cycle_end     = tick == last_tick;
  assign power_on_next = power_on && !(cycle == 4'd0 && cycle_end);

  always_comb begin
    tick_next  = tick + 9'd1;
    cycle_next = cycle;
    if (cycle_end) begin
      tick_next = 9'd0;
      if (cycle == 4'd9)
        cycle_next = 4'd0;
      else if (cycle != 4'd0 || request)
        cycle_next = cycle + 4'd1;
    end
  end

  // PHASE DECODE
  // Each output is decoded from the next count and registered, so it changes on the edge
  // that starts its clock and never glitches.
  logic       long_sample;
  logic       sample_cycle;
  logic       search_cycle;
  logic       pulse_cycle;
  logic [6:0] width;

  assign long_sample  = power_on_next && cycle_next == 4'd0;
  assign sample_cycle = cycle_next == 4'd0;
  assign search_cycle = cycle_next >= 4'd1 && cycle_next <= 4'd8;
  assign pulse_cycle  = cycle_next >= 4'd2 && cycle_next <= 4'd8;
  assign width        = 7'd64 >> (cycle_next - 4'd2);

  logic samp_d, ref_d, cal_p_d, xfer_d, cal_n_d, pulse_d, clkc_d;

  // The power-on cycle 0 gives P 76 clocks (1.2 us) and N 158 clocks (2.5 us) from wherever
  // their gates start, then ends with the pattern of a normal cycle 0. Each mirror's last copy
  // before the first conversion then starts from a parked pin and a nearly settled gate, as in
  // every later cycle 0, so the first conversion has the gain of every other.
  always_comb begin
    if (long_sample) begin
      samp_d  = tick_next <= 9'd318;
      ref_d   = (tick_next >= 9'd1  && tick_next <= 9'd78)  || (tick_next >= 9'd241 && tick_next <= 9'd278);
      cal_p_d = (tick_next >= 9'd2  && tick_next <= 9'd77)  || (tick_next >= 9'd242 && tick_next <= 9'd277);
      xfer_d  = (tick_next >= 9'd79 && tick_next <= 9'd238) || (tick_next >= 9'd279 && tick_next <= 9'd317);
      cal_n_d = (tick_next >= 9'd80 && tick_next <= 9'd237) || (tick_next >= 9'd280 && tick_next <= 9'd316);
    end else begin
      samp_d  = sample_cycle && tick_next <= 9'd78;
      ref_d   = sample_cycle && tick_next >= 9'd1  && tick_next <= 9'd38;
      cal_p_d = sample_cycle && tick_next >= 9'd2  && tick_next <= 9'd37;
      xfer_d  = sample_cycle && tick_next >= 9'd39 && tick_next <= 9'd77;
      cal_n_d = sample_cycle && tick_next >= 9'd40 && tick_next <= 9'd76;
    end
    pulse_d = pulse_cycle && tick_next >= 9'd2 && tick_next < 9'd2 + width;
    clkc_d  = search_cycle && tick_next >= 9'd72 && tick_next <= 9'd79;
  end

  // STATE AND OUTPUTS
  // A decision of 1 (CAP above VCM) asks for a dn pulse next.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      tick      <= 9'd79;
      cycle     <= 4'd9;
      power_on  <= 1'b1;
      request   <= 1'b0;
      decisions <= 8'd0;
      samp      <= 1'b0;
      ref_on    <= 1'b0;
      cal_p     <= 1'b0;
      xfer      <= 1'b0;
      cal_n     <= 1'b0;
      up        <= 1'b0;
      dn        <= 1'b0;
      clkc      <= 1'b0;
      data      <= 8'd0;
      valid     <= 1'b0;
    end else begin
      tick     <= tick_next;
      cycle    <= cycle_next;
      power_on <= power_on_next;

      // A request read on the edge that starts cycle 1 is kept for the next conversion.
      if (start)
        request <= 1'b1;
      else if (cycle == 4'd0 && cycle_next == 4'd1)
        request <= 1'b0;

      // comp is read six clocks after clkc rises
      if (search_cycle && tick_next == 9'd78)
        decisions <= {decisions[6:0], comp};

      samp   <= samp_d;
      ref_on <= ref_d;
      cal_p  <= cal_p_d;
      xfer   <= xfer_d;
      cal_n  <= cal_n_d;
      up     <= pulse_d && !decisions[0];
      dn     <= pulse_d && decisions[0];
      clkc   <= clkc_d;

      valid <= cycle_next == 4'd9;
      if (cycle_next == 4'd9 && cycle == 4'd8)
        data <= decisions;
    end
  end

endmodule
