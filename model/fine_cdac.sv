// Fine CDAC

`timescale 1ns / 1ps

module fine_cdac (
  input  logic       SMP,
  input  logic [4:0] UP,
  input  logic [4:0] DN,
  input  real        RESIDUE,
  output real        TOP
);

  import model_parameters::*;

  real held, total, level;

  // Take the MDAC output when the bottom plates let go
  always @(negedge SMP) held = RESIDUE;

  // DAC level; the sixth decision has no cap and meets the level of the first five
  always @(UP, DN, held) begin
    total = fine_weight4 + fine_weight3 + fine_weight2 + fine_weight1 + fine_weight0 + fine_dummy;
    level = REFERENCE * (fine_weight4 * `SIDE(UP[4], DN[4]) + fine_weight3 * `SIDE(UP[3], DN[3])
                       + fine_weight2 * `SIDE(UP[2], DN[2]) + fine_weight1 * `SIDE(UP[1], DN[1])
                       + fine_weight0 * `SIDE(UP[0], DN[0])) / total;
    TOP = held - level;
  end

endmodule
