// Sequencer for the start-up bench, run by ngspice's d_cosim with fixed settings
`timescale 1ns / 1ps

// d_cosim maps the top's ports in declaration order, each vector MSB first, so
// the instance lists [clk rst_n] and [ser3 ser2 ser1 par3 par2 par1 dis pd].
module startup_seq (
  input  logic [1:0] drive,
  output logic [7:0] phases
);
  logic [3:1] ser;
  logic [3:1] par;
  logic       dis;
  logic       pd;
  logic [1:0] level;

  // code 3, 40 ticks a step and one dead tick at 12 MHz, so 50 kHz
  crest_ladder_seq #(
    .CLOCK_HZ(12_000_000)
  ) sequencer (
    .clk        (drive[1]),
    .rst_n      (drive[0]),
    .enable     (1'b1),
    .sleep      (1'b0),
    .amplitude  (2'd3),
    .step_ticks (8'd40),
    .dead_ticks (4'd1),
    .test_mode  (1'b0),
    .test_level (2'd1),
    .dwell_ticks(16'd0),
    .ser        (ser),
    .par        (par),
    .dis        (dis),
    .pd         (pd),
    .level      (level)
  );

  assign phases = {ser, par, dis, pd};
endmodule
