`timescale 1ns / 1ps

// d_cosim connects vector bits by position, most significant bit first, so
// the deck lists [clk rst_n test_en] and [test quarter unity double ready]
module sequencer_cosim (
    input  logic [2:0] controls,
    output logic [4:0] states
);

  sequencer #(
      .HOLD_CYCLES(32)
  ) core (
      .clk(controls[2]),
      .rst_n(controls[1]),
      .test_en(controls[0]),
      .test(states[4]),
      .enable_quarter(states[3]),
      .enable_unity(states[2]),
      .enable_double(states[1]),
      .ready(states[0])
  );

endmodule
