// Coarse CDAC

`timescale 1ns / 1ps

module coarse_cdac (
  input  logic [4:0] UP,
  input  logic [4:0] DN,
  input  real        HELD,
  output real        LEVEL,
  output real        TOP
);

  import model_parameters::*;

  real total;

  // DAC level referred to the input; the dummy samples the input but stays on VCM
  always @(UP, DN, HELD) begin
    total = coarse_weight4 + coarse_weight3 + coarse_weight2 + coarse_weight1 + coarse_weight0
          + coarse_dummy;
    LEVEL = REFERENCE * (coarse_weight4 * `SIDE(UP[4], DN[4]) + coarse_weight3 * `SIDE(UP[3], DN[3])
                       + coarse_weight2 * `SIDE(UP[2], DN[2]) + coarse_weight1 * `SIDE(UP[1], DN[1])
                       + coarse_weight0 * `SIDE(UP[0], DN[0])) / total;

    // Top plates as the comparator sees them, attenuated by the parasitic
    TOP = (HELD - LEVEL) * total / (total + coarse_parasitic);
  end

endmodule
