`timescale 1ns / 1ps

module vanbor_ctrl_reset_tb;

  localparam int PORTS = 9;

  // every input starts unknown, as at power-up
  logic       clk, por_n, en, vdd_good, bg_ready;
  int         offset_uv = 2925;
  logic       clear_n;
  logic       decision;
  logic       cal, preset, miller_on, cal_src, hold_fall, force_rise, armed, cal_done;
  logic [4:0] code;

  int unknown [0:PORTS - 1];
  int first_unknown [0:PORTS - 1];
  int unknown_outputs = 0;
  int samples = 0;
  bit sampling = 1'b0;
  int armed_count = 0;

  vanbor_analog_model analog (
    .code      (code),
    .offset_uv (offset_uv),
    .por_n     (por_n),
    .en        (en),
    .decision  (decision),
    .clear_n   (clear_n)
  );

  vanbor_ctrl dut (
    .clk        (clk),
    .clear_n    (clear_n),
    .vdd_good   (vdd_good),
    .bg_ready   (bg_ready),
    .decision   (decision),
    .cal        (cal),
    .preset     (preset),
    .miller_on  (miller_on),
    .cal_src    (cal_src),
    .hold_fall  (hold_fall),
    .force_rise (force_rise),
    .armed      (armed),
    .cal_done   (cal_done),
    .code       (code)
  );

  function automatic string port_name(input int port);
    case (port)
      0:       return "cal";
      1:       return "preset";
      2:       return "miller_on";
      3:       return "cal_src";
      4:       return "hold_fall";
      5:       return "force_rise";
      6:       return "armed";
      7:       return "cal_done";
      default: return "code";
    endcase
  endfunction

  function automatic bit port_unknown(input int port);
    case (port)
      0:       return $isunknown(cal);
      1:       return $isunknown(preset);
      2:       return $isunknown(miller_on);
      3:       return $isunknown(cal_src);
      4:       return $isunknown(hold_fall);
      5:       return $isunknown(force_rise);
      6:       return $isunknown(armed);
      7:       return $isunknown(cal_done);
      default: return $isunknown(code);
    endcase
  endfunction

  always @(posedge armed) armed_count++;

  // clock stays unknown for the first 3 us, then 2 MHz
  initial begin
    #3000 clk = 1'b0;
    forever #250 clk = ~clk;
  end

  // every 50 ns from just after the first clear, off the clock edges
  initial begin
    for (int port = 0; port < PORTS; port++) begin
      unknown[port] = 0;
      first_unknown[port] = 0;
    end
    wait (sampling);
    forever begin
      samples++;
      for (int port = 0; port < PORTS; port++)
        if (port_unknown(port)) begin
          if (unknown[port] == 0)
            first_unknown[port] = $time;
          unknown[port]++;
        end
      #50;
    end
  end

  initial begin
    // clear from the detector while en, flags and clock are still unknown
    #1000 por_n = 1'b0;
    #1 sampling = 1'b1;
    #4999;
    en = 1'b1;
    vdd_good = 1'b0;
    bg_ready = 1'b0;
    #2100 por_n = 1'b1;

    // calibration to armed, then a dip that the armed logic ignores
    #2000 bg_ready = 1'b1;
    #1000 vdd_good = 1'b1;
    #50000 vdd_good = 1'b0;
    #5000 vdd_good = 1'b1;

    // clear by en, then a calibration with a dip in its search
    #10000 en = 1'b0;
    #2000 en = 1'b1;
    #12000 vdd_good = 1'b0;
    #10000 vdd_good = 1'b1;
    #60000;

    // clear by the detector in the middle of a search
    por_n = 1'b0;
    #1000 por_n = 1'b1;
    #15000 por_n = 1'b0;
    #1000 por_n = 1'b1;
    #50000;

    for (int port = 0; port < PORTS; port++)
      if (unknown[port] > 0) begin
        unknown_outputs++;
        $display("unknown: %s in %0d of %0d samples, first at %0d ns", port_name(port), unknown[port], samples,
                 first_unknown[port]);
      end
    // a run that never reached armed has not tested the sequence
    if (armed_count != 3)
      $fatal(1, "armed rose %0d times, expected 3", armed_count);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
