`timescale 1ns / 1ps

module vanbor_ctrl_tb;

  import vanbor_tb_pkg::*;

  localparam int DEPTH = 240;
  localparam int FULL_RUN = 72;
  localparam int DIP_RUN = 200;
  localparam int DIP_LAST = 64;
  localparam int CLEAR_LAST = 66;

  // output vector, reset values and bit positions
  localparam logic [12:0] RESET_OUT = 13'b10000_0001_0100;
  localparam int CAL = 0, PRESET = 1, MILLER = 2, SOURCE = 3, HOLD = 4, FORCE = 5, ARMED = 6, DONE = 7;
  localparam int CODE = 8;

  logic       clk = 1'b0;
  logic       por_n = 1'b0;
  logic       en = 1'b1;
  logic       vdd_good = 1'b0;
  logic       bg_ready = 1'b0;
  int         offset_uv = 0;
  logic       clear_n;
  logic       decision;
  logic       cal, preset, miller_on, cal_src, hold_fall, force_rise, armed, cal_done;
  logic [4:0] code;

  int failures = 0;
  int checks = 0;

  // 2 MHz
  always #250 clk = ~clk;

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

  wire [12:0] outputs = {code, cal_done, armed, force_rise, hold_fall, cal_src, miller_on, preset, cal};

  // registers behind the outputs, all zero after a clear
  wire [22:0] internal = {dut.state, dut.count, dut.code_flip, dut.vdd_meta, dut.vdd_sync, dut.bg_meta,
                          dut.bg_sync, dut.decision_fall, dut.abort, dut.miller_off, dut.hold_fall_n};

  // activity seen by the clock-gate check
  int  gclk_edges = 0;
  int  output_changes = 0;
  int  internal_changes = 0;
  bit  watching = 1'b0;

  always @(posedge dut.gclk) gclk_edges++;
  always @(outputs) if (watching) output_changes++;
  always @(internal) if (watching) internal_changes++;

  // stimulus per clock, the outputs after each edge, and the reference
  logic        stim_vdd [0:DEPTH];
  logic        stim_bg [0:DEPTH];
  logic [12:0] trace [0:DEPTH];
  logic [12:0] expected [0:DEPTH];
  int          ref_starts;
  int          ref_aborts;
  int          ref_armed;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("miss: %s", what);
    end
  endtask

  function automatic string group_name(input int group);
    case (group)
      CAL:     return "cal";
      PRESET:  return "preset";
      MILLER:  return "miller_on";
      SOURCE:  return "cal_src";
      HOLD:    return "hold_fall";
      FORCE:   return "force_rise";
      ARMED:   return "armed";
      DONE:    return "cal_done";
      default: return "code";
    endcase
  endfunction

  function automatic logic [4:0] field(input logic [12:0] value, input int group);
    if (group == CODE)
      return value[12:8];
    return {4'b0000, value[group]};
  endfunction

  // stimulus
  task automatic stimulus_good();
    for (int n = 0; n <= DEPTH; n++) begin
      stim_vdd[n] = 1'b1;
      stim_bg[n]  = 1'b1;
    end
  endtask

  task automatic stimulus_dip(input bit on_vdd, input int first, input int length);
    stimulus_good();
    for (int n = first; n < first + length; n++)
      if (on_vdd)
        stim_vdd[n] = 1'b0;
      else
        stim_bg[n] = 1'b0;
  endtask

  // inputs move 100 ns after a rising edge and outputs are read 50 ns after it, clear of both edges
  task automatic run(input int edges);
    if (clear_n !== 1'b0)
      por_n = 1'b0;
    vdd_good = stim_vdd[0];
    bg_ready = stim_bg[0];
    repeat (2) @(posedge clk);
    #100;
    por_n = 1'b1;
    en    = 1'b1;
    #1 trace[0] = outputs;
    for (int n = 1; n <= edges; n++) begin
      @(posedge clk);
      #50 trace[n] = outputs;
      #50;
      vdd_good = stim_vdd[n];
      bg_ready = stim_bg[n];
    end
  endtask

  // both flags after the two-flop synchroniser, as read at edge n
  function automatic bit good_at(input int n);
    return n >= 3 && stim_vdd[n - 3] === 1'b1 && stim_bg[n - 3] === 1'b1;
  endfunction

  function automatic bit vdd_at(input int n);
    return n >= 3 && stim_vdd[n - 3] === 1'b1;
  endfunction

  // reference sequence
  // phase 0 waits for both flags, 1 settles and searches, 2 hands over, 3 forces the rising tap,
  // 4 checks the supply, 5 is armed
  task automatic build_reference(input int edges);
    logic [12:0] out;
    int          phase, start, exit, step, finished, good_run;
    bit          aborted;

    out        = RESET_OUT;
    phase      = 0;
    start      = 0;
    exit       = 0;
    good_run   = 0;
    aborted    = 1'b0;
    ref_starts = 0;
    ref_aborts = 0;
    ref_armed  = 0;
    expected[0] = out;

    for (int n = 1; n <= edges; n++) begin
      case (phase)
        0:
          if (good_at(n)) begin
            start = n;
            ref_starts++;
            out[CAL]    = 1'b1;
            out[SOURCE] = 1'b1;
            out[MILLER] = 1'b0;
            phase = 1;
          end

        1: begin
          step = n - start;
          out[PRESET] = 1'b0;
          if (!good_at(n)) begin
            out[PRESET] = 1'b1;
            out[MILLER] = 1'b1;
            exit    = n;
            aborted = 1'b1;
            ref_aborts++;
            phase = 2;
          end else if (step >= 4 && step % 8 == 4) begin
            out[PRESET] = 1'b1;
            if (step >= 12) begin
              finished = 4 - (step - 12) / 8;
              out[CODE + finished] = offset_uv > level_uv(out[12:8]);
              if (finished > 0)
                out[CODE + finished - 1] = 1'b1;
            end
            if (step == 44) begin
              out[MILLER] = 1'b1;
              exit    = n;
              aborted = 1'b0;
              phase = 2;
            end
          end
        end

        2: begin
          step = n - exit;
          if (!good_at(n) && !aborted) begin
            aborted = 1'b1;
            ref_aborts++;
          end
          if (step == 1)
            out[PRESET] = 1'b0;
          if (step == 2)
            out[CAL] = 1'b0;
          if (step == 4) begin
            out[SOURCE] = 1'b0;
            if (aborted) begin
              out[12:8] = 5'b10000;
              phase = 0;
            end else begin
              out[DONE]  = 1'b1;
              out[HOLD]  = 1'b0;
              out[FORCE] = 1'b1;
              exit  = n;
              phase = 3;
            end
          end
        end

        3:
          if (n - exit == 8) begin
            out[FORCE] = 1'b0;
            good_run = 0;
            phase = 4;
          end

        4: begin
          good_run = vdd_at(n) ? good_run + 1 : 0;
          if (good_run == 4) begin
            out[ARMED] = 1'b1;
            ref_armed = n;
            phase = 5;
          end
        end

        default: ;
      endcase
      expected[n] = out;
    end
  endtask

  // every output against the reference, edge by edge
  task automatic compare(input string tag, input int edges);
    int first;
    for (int group = 0; group <= CODE; group++) begin
      first = -1;
      for (int n = edges; n >= 0; n--)
        if (field(trace[n], group) !== field(expected[n], group))
          first = n;
      if (first < 0)
        check(1'b1, "");
      else
        check(1'b0, $sformatf("%s: %s is %b after edge %0d, expected %b", tag, group_name(group),
                              field(trace[first], group), first, field(expected[first], group)));
    end
  endtask

  // measurements on the trace
  function automatic int change(input int group, input int from, input int edges, input logic level);
    for (int n = (from > 1 ? from : 1); n <= edges; n++)
      if (trace[n - 1][group] === ~level && trace[n][group] === level)
        return n;
    return -1;
  endfunction

  function automatic int rise(input int group, input int from, input int edges);
    return change(group, from, edges, 1'b1);
  endfunction

  function automatic int fall(input int group, input int from, input int edges);
    return change(group, from, edges, 1'b0);
  endfunction

  // way out of the search, normal or abandoned, from the edge at which miller_on rises
  task automatic check_exit(input string tag, input int miller, input int edges, input bit completes);
    int loop, source, done;
    check(trace[miller][PRESET] === 1'b1 && trace[miller + 1][PRESET] === 1'b0,
          $sformatf("%s: preset not released exactly one clock after miller_on rises at edge %0d", tag, miller));
    check(trace[miller][CAL] === 1'b1 && trace[miller][SOURCE] === 1'b1,
          $sformatf("%s: loop or source switched with the Miller capacitor at edge %0d", tag, miller));
    loop = fall(CAL, miller, edges);
    check(loop == miller + 2, $sformatf("%s: cal falls %0d clocks after miller_on, expected 2", tag, loop - miller));
    source = fall(SOURCE, miller, edges);
    check(source == loop + 2, $sformatf("%s: cal_src falls %0d clocks after cal, expected 2", tag, source - loop));
    done = rise(DONE, miller, edges);
    if (completes)
      check(done == source, $sformatf("%s: cal_done rises at edge %0d, cal_src falls at %0d", tag, done, source));
    else begin
      check(done < 0 || done > source,
            $sformatf("%s: cal_done rises at edge %0d after an abandoned search", tag, done));
      check(source > 0 && trace[source][12:8] === 5'b10000,
            $sformatf("%s: code not back to 10000 after an abandoned search", tag));
    end
  endtask

  // the calibration that ends in cal_done: settle, bit lengths, hand-over and code
  task automatic check_calibration(input string tag, input int edges);
    int         done, start, bit_start, next, miller;
    logic [4:0] want;
    want = search_result(offset_uv);
    done = rise(DONE, 1, edges);
    check(done > 0, $sformatf("%s: cal_done never rises", tag));
    if (done > 0) begin
      start = -1;
      for (int n = done; n >= 1 && start < 0; n--)
        if (trace[n - 1][CAL] === 1'b0 && trace[n][CAL] === 1'b1)
          start = n;
      bit_start = rise(PRESET, start, edges);
      check(bit_start - start == 4, $sformatf("%s: settling takes %0d clocks, expected 4", tag, bit_start - start));
      miller = rise(MILLER, start, edges);
      for (int b = 4; b >= 0; b--) begin
        next = b > 0 ? rise(PRESET, bit_start + 1, edges) : miller;
        check(next - bit_start == 8, $sformatf("%s: bit %0d takes %0d clocks, expected 8", tag, b, next - bit_start));
        bit_start = next;
      end
      check(miller - rise(PRESET, start, edges) == 40,
            $sformatf("%s: search takes %0d clocks, expected 40", tag, miller - rise(PRESET, start, edges)));
      check_exit(tag, miller, edges, 1'b1);
      check(trace[done][12:8] === want, $sformatf("%s: code %b at cal_done, expected %b", tag, trace[done][12:8], want));
    end
    check(trace[edges][12:8] === want, $sformatf("%s: code %b at the end, expected %b", tag, trace[edges][12:8], want));
  endtask

  // every way out of a search in the trace
  task automatic check_exits(input string tag, input int edges);
    int start, miller, source;
    start = rise(CAL, 1, edges);
    while (start > 0) begin
      miller = rise(MILLER, start, edges);
      if (miller > 0) begin
        source = fall(SOURCE, miller, edges);
        check_exit(tag, miller, edges, source > 0 && trace[source][DONE] === 1'b1);
      end
      start = rise(CAL, start + 1, edges);
    end
  endtask

  task automatic calibrate(input int offset);
    string tag;
    int    force_end;
    tag = $sformatf("offset %0d uV", offset);
    offset_uv = offset;
    stimulus_good();
    run(FULL_RUN);
    build_reference(FULL_RUN);
    compare(tag, FULL_RUN);
    check_calibration(tag, FULL_RUN);
    force_end = fall(FORCE, 1, FULL_RUN);
    check(force_end > 0 && rise(ARMED, 1, FULL_RUN) == force_end + 4,
          $sformatf("%s: armed at edge %0d, force_rise falls at %0d", tag, rise(ARMED, 1, FULL_RUN), force_end));
  endtask

  // one flag low for length clocks from clock first
  task automatic dip(input bit on_vdd, input int first, input int length);
    string tag;
    tag = $sformatf("%s low for %0d clocks from clock %0d", on_vdd ? "vdd_good" : "bg_ready", length, first);
    offset_uv = on_vdd ? 2925 : -3000;
    stimulus_dip(on_vdd, first, length);
    run(DIP_RUN);
    build_reference(DIP_RUN);
    compare(tag, DIP_RUN);
    check_exits(tag, DIP_RUN);
    check(trace[DIP_RUN][ARMED] === 1'b1, $sformatf("%s: not armed at the end", tag));
    if (ref_aborts > 0)
      check(ref_starts == 2 && rise(CAL, rise(CAL, 1, DIP_RUN) + 1, DIP_RUN) > 0,
            $sformatf("%s: no fresh search after the abandoned one", tag));
    check_calibration(tag, DIP_RUN);
  endtask

  // one bad vdd_good sample read at edge bad_edge, counted from the fall of force_rise
  task automatic release_check(input int release_start, input int bad_edge, input int armed_edge);
    string tag;
    tag = $sformatf("bad sample %0d clocks after force_rise falls", bad_edge);
    offset_uv = 2925;
    stimulus_good();
    stim_vdd[release_start + bad_edge - 3] = 1'b0;
    run(FULL_RUN);
    check(rise(ARMED, 1, FULL_RUN) == release_start + armed_edge,
          $sformatf("%s: armed %0d clocks after force_rise falls, expected %0d", tag,
                    rise(ARMED, 1, FULL_RUN) - release_start, armed_edge));
  endtask

  // clear after an edge, in the high or low half of the clock
  // with_dip drops vdd_good for clock 20, so the sweep also meets a search abandoned at edge 23
  task automatic clear_at(input bit by_en, input int position, input bit clock_low, input bit with_dip);
    string tag;
    tag = $sformatf("%s low after edge %0d, clock %s%s", by_en ? "en" : "por_n", position, clock_low ? "low" : "high",
                    with_dip ? ", dip in the search" : "");
    offset_uv = -1234;
    if (with_dip)
      stimulus_dip(1'b1, 20, 1);
    else
      stimulus_good();
    run(position);
    #(clock_low ? 300 : 75);
    if (by_en)
      en = 1'b0;
    else
      por_n = 1'b0;

    #2;
    check(outputs === RESET_OUT, $sformatf("%s: outputs %b, expected %b", tag, outputs, RESET_OUT));
    check(internal === '0, $sformatf("%s: registers %b not cleared", tag, internal));

    repeat (3) @(posedge clk);
    #50;
    check(outputs === RESET_OUT && internal === '0, $sformatf("%s: state moved while clear was held", tag));

    stimulus_good();
    run(FULL_RUN);
    build_reference(FULL_RUN);
    compare({tag, ", next calibration"}, FULL_RUN);
    check_calibration({tag, ", next calibration"}, FULL_RUN);
  endtask

  task automatic clock_gate();
    logic [12:0] frozen_outputs;
    logic [22:0] frozen_internal;
    int          edges_before, seed;

    offset_uv = 2925;
    stimulus_good();
    run(FULL_RUN);
    check(trace[FULL_RUN][ARMED] === 1'b1, "clock gate: not armed before the check");
    check(gclk_edges > 0, "clock gate: gclk never ran");

    frozen_outputs  = outputs;
    frozen_internal = internal;
    edges_before    = gclk_edges;
    output_changes   = 0;
    internal_changes = 0;
    watching = 1'b1;

    // inputs change every clock while the input clock runs on
    seed = 11;
    repeat (64) begin
      @(posedge clk);
      #100;
      vdd_good  = $random(seed);
      bg_ready  = $random(seed);
      offset_uv = $random(seed) % 9000;
    end
    #5000;
    watching = 1'b0;

    check(gclk_edges == edges_before, $sformatf("clock gate: %0d gclk edges after armed", gclk_edges - edges_before));
    check(output_changes == 0 && outputs === frozen_outputs,
          $sformatf("clock gate: outputs changed %0d times after armed", output_changes));
    check(internal_changes == 0 && internal === frozen_internal,
          $sformatf("clock gate: registers changed %0d times after armed", internal_changes));
  endtask

  initial begin
    int release_start;

    // search over the DAC range and past both ends
    for (int level = 0; level < 32; level++) begin
      calibrate(level_uv(level) + 1);
      calibrate(level_uv(level) + LSB_UV / 2);
      calibrate(level_uv(level) + LSB_UV - 1);
    end
    calibrate(-9000);
    calibrate(-7201);
    calibrate(9000);

    // supply and bias dips from before the search to the release check
    for (int on_vdd = 1; on_vdd >= 0; on_vdd--)
      for (int first = 0; first <= DIP_LAST; first++) begin
        dip(on_vdd, first, 1);
        dip(on_vdd, first, 6);
      end

    // release check counts only unbroken good samples after the forced rising tap
    offset_uv = 2925;
    stimulus_good();
    run(FULL_RUN);
    release_start = fall(FORCE, 1, FULL_RUN);
    release_check(release_start, -1, 4);
    release_check(release_start, 0, 4);
    release_check(release_start, 1, 5);
    release_check(release_start, 3, 7);
    release_check(release_start, 4, 8);

    clock_gate();

    // clear in every state, mid-bit, mid-hand-over, abandoned search and armed included
    for (int with_dip = 0; with_dip < 2; with_dip++)
      for (int by_en = 0; by_en < 2; by_en++)
        for (int clock_low = 0; clock_low < 2; clock_low++)
          for (int position = 1; position <= CLEAR_LAST; position++)
            clear_at(by_en, position, clock_low, with_dip);

    $display("checks run: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
