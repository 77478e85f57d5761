`timescale 1ns / 1ps

package vanbor_tb_pkg;

  localparam int LSB_UV = 450;

  // trim DAC level, input referred, offset binary
  function automatic integer level_uv(input logic [4:0] code);
    integer value;
    value = code;
    return (value - 16) * LSB_UV;
  endfunction

  // the code whose level lies just below the offset, 0 and 31 past the ends
  function automatic int search_result(input int offset_uv);
    int result;
    result = 0;
    for (int candidate = 1; candidate < 32; candidate++)
      if (level_uv(candidate) < offset_uv)
        result = candidate;
    return result;
  endfunction

endpackage

module vanbor_analog_model #(
  parameter real SETTLE_NS = 3400.0
) (
  input  logic [4:0] code,
  input  int         offset_uv,
  input  logic       por_n,
  input  logic       en,
  output logic       decision,
  output logic       clear_n
);

  import vanbor_tb_pkg::*;

  // reset gate of the glue
  assign clear_n = por_n & en;

  // op-amp and decision reader
  // a new code takes 6.8 clocks to reach decision, so a decision caught a clock early, at the
  // falling edge of the seventh clock of a bit, still shows the code before
  always @(code, offset_uv)
    decision <= #(SETTLE_NS) offset_uv > level_uv(code);

endmodule
