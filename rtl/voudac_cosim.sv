// This wrapper gives ngspice's d_cosim one input vector and one output vector.

`timescale 1ns/1ps

module voudac_cosim (
  input  logic [4:0]  inputs,     // clk rst_n comp en start, as listed in the deck (clk at bit 4)
  output logic [16:0] outputs     // samp ref cal_p xfer cal_n up dn clkc data[7:0] valid
);

  voudac_seq sequencer (
    .clk    (inputs[4]),
    .rst_n  (inputs[3]),
    .comp   (inputs[2]),
    .en     (inputs[1]),
    .start  (inputs[0]),
    .samp   (outputs[16]),
    .ref_on (outputs[15]),
    .cal_p  (outputs[14]),
    .xfer   (outputs[13]),
    .cal_n  (outputs[12]),
    .up     (outputs[11]),
    .dn     (outputs[10]),
    .clkc   (outputs[9]),
    .data   (outputs[8:1]),
    .valid  (outputs[0])
  );

endmodule
