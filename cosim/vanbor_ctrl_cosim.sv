module vanbor_ctrl_cosim (
  input  logic [4:0]  in,
  output logic [12:0] out
);

  vanbor_ctrl ctrl (
    .clk        (in[0]),
    .clear_n    (in[1]),
    .vdd_good   (in[2]),
    .bg_ready   (in[3]),
    .decision   (in[4]),
    .cal        (out[0]),
    .preset     (out[1]),
    .miller_on  (out[2]),
    .cal_src    (out[3]),
    .hold_fall  (out[4]),
    .force_rise (out[5]),
    .armed      (out[6]),
    .cal_done   (out[7]),
    .code       (out[12:8])
  );

endmodule
