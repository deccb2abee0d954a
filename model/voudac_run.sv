// Converter harness: the sequencer and the model convert a list of inputs, one code a line out.

`timescale 1ns/1fs

module voudac_run;

  // CLOCK, RESET AND MODES
  // en and start are held high, so the converter runs free at 80 kS/s.
  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic en    = 1'b1;
  logic start = 1'b1;
  always #7.8125 clk = ~clk;
  initial #40 rst_n = 1'b1;

  // CONVERTER
  real  vin = 0.85;
  logic comp, samp, ref_on, cal_p, xfer, cal_n, up, dn, clkc, valid;
  logic [7:0] data;

  voudac_seq sequencer (.clk, .rst_n, .en, .start, .comp, .samp, .ref_on, .cal_p, .xfer, .cal_n, .up,
                        .dn, .clkc, .data, .valid);
  voudac_model analog (.clk, .en, .vin, .samp, .ref_on, .cal_p, .xfer, .cal_n, .up, .dn, .clkc, .comp);

  // INPUTS AND CODES
  // The next input is set when valid rises, long before the next sampling ends.
  integer inputs, codes, count;
  string  inputs_name, codes_name;

  initial begin
    if (!$value$plusargs("inputs=%s", inputs_name) || !$value$plusargs("codes=%s", codes_name)) begin
      $display("error: +inputs=FILE and +codes=FILE are needed");
      $finish(1);
    end
    inputs = $fopen(inputs_name, "r");
    codes  = $fopen(codes_name, "w");
    if (inputs == 0 || codes == 0) begin
      $display("error: cannot open %s or %s", inputs_name, codes_name);
      $finish(1);
    end
    count = 0;
    next_input();
  end

  task automatic next_input;
    if ($fscanf(inputs, "%f", vin) != 1) begin
      $fclose(codes);
      $display("conversions = %0d", count);
      $finish;
    end
  endtask

  always @(posedge valid) begin
    $fdisplay(codes, "%0d", data);
    count = count + 1;
    next_input();
  end

endmodule
