`timescale 1ns / 1ps

module sequencer_tb;

  localparam int HOLD = 32;
  localparam real PERIOD = 30517.578;  // 32.768 kHz

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic test, enable_quarter, enable_unity, enable_double, ready;

  int failures = 0;
  int unknown_outputs = 0;
  int runs = 0;


  sequencer #(.HOLD_CYCLES(HOLD)) dut (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .test(test),
      .enable_quarter(enable_quarter),
      .enable_unity(enable_unity),
      .enable_double(enable_double),
      .ready(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %t: %s", $time, what);
  endtask

  // reduction xor, since $isunknown and $countones misread concatenations in icarus
  function automatic bit unknown(input logic [4:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic int high_count(input logic [2:0] value);
    return int'(value[0]) + int'(value[1]) + int'(value[2]);
  endfunction

  // outputs known after the first reset
  logic reset_seen = 1'b0;
  always @(negedge rst_n) reset_seen <= 1'b1;
  always @(negedge clk) begin
    if (reset_seen && unknown({test, enable_quarter, enable_unity, enable_double, ready})) begin
      unknown_outputs++;
      $display("FAIL at %t: unknown output %b", $time,
               {test, enable_quarter, enable_unity, enable_double, ready});
    end
  end

  // output rules on every cycle
  always @(negedge clk) begin
    if (rst_n && reset_seen && !unknown({test, enable_quarter, enable_unity, enable_double, ready})) begin
      if (test && (high_count({enable_quarter, enable_unity, enable_double}) != 1))
        fail("test high without exactly one enable");
      if (!test && (enable_quarter || enable_unity || enable_double))
        fail("enable high outside test mode");
      if (test && ready) fail("ready high in test mode");
    end
  end

  // reference model of the sequence, stepped on the same clock
  int model_step = 0;  // 0 idle, then quarter, unity, double, recover
  int model_held = 0;
  logic [1:0] model_seen = 2'b11;
  logic model_previous = 1'b1;
  logic model_armed = 1'b0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_step = 0;
      model_held = 0;
      model_seen = 2'b11;
      model_previous = 1'b1;
      model_armed = 1'b0;
    end else begin
      if (model_step == 0) begin
        if (model_armed && model_seen[1] && !model_previous) begin
          model_step = 1;
          model_held = 0;
          model_armed = 1'b0;
        end else if (!model_seen[1]) begin
          model_armed = 1'b1;
        end
      end else begin
        model_held++;
        if (model_held == HOLD) begin
          model_step = (model_step + 1) % 5;
          model_held = 0;
        end
      end
      model_previous = model_seen[1];
      model_seen = {model_seen[0], test_en};
    end
  end

  function automatic logic [4:0] model_outputs(input int step);
    return {step >= 1 && step <= 3, step == 1, step == 2, step == 3, step == 0};
  endfunction

  always @(negedge clk) begin
    if (reset_seen && !unknown({test, enable_quarter, enable_unity, enable_double, ready})) begin
      if ({test, enable_quarter, enable_unity, enable_double, ready} !== model_outputs(model_step))
        fail($sformatf("outputs %b, reference model %b",
                       {test, enable_quarter, enable_unity, enable_double, ready}, model_outputs(model_step)));
    end
  end

  // one run: each ratio for HOLD cycles in order, then HOLD cycles of recovery
  int phase_cycles[4];
  logic [3:0] phase_now, phase_last;
  assign phase_now = {enable_quarter, enable_unity, enable_double, (!test && !ready)};
  always @(posedge test) runs++;
  always @(negedge clk) begin
    if (rst_n && reset_seen && !unknown({1'b0, phase_now})) begin
      if (phase_now != phase_last) begin
        if (phase_last != 4'b0000 && phase_now != 4'b0000 && phase_now != (phase_last >> 1))
          fail($sformatf("phase %b follows %b", phase_now, phase_last));
        if (phase_last == 4'b0000 && phase_now != 4'b1000)
          fail($sformatf("run starts in phase %b", phase_now));
        for (int k = 0; k < 4; k++) begin
          if (phase_last[3-k] && phase_cycles[k] != HOLD)
            fail($sformatf("phase %0d lasted %0d cycles", k, phase_cycles[k]));
          phase_cycles[k] = 0;
        end
      end
      for (int k = 0; k < 4; k++) if (phase_now[3-k]) phase_cycles[k]++;
      phase_last = phase_now;
    end else begin
      phase_last = 4'b0000;
      for (int k = 0; k < 4; k++) phase_cycles[k] = 0;
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic expect_runs(input int count, input string what);
    if (runs != count) fail($sformatf("%s: %0d runs, expected %0d", what, runs, count));
    runs = 0;
  endtask

  task automatic expect_idle(input string what);
    if (test || enable_quarter || enable_unity || enable_double || !ready)
      fail($sformatf("%s: not idle", what));
  endtask

  localparam int RUN = 4 * HOLD;

  task automatic pulse(input int high, input int low);
    test_en = 1'b1;
    cycles(high);
    test_en = 1'b0;
    cycles(low);
  endtask

  initial begin
    $timeformat(-6, 1, " us", 10);

    // reset with test_en unknown
    test_en = 1'bx;
    #(PERIOD * 2.3);
    test_en = 1'b0;
    #(PERIOD * 0.4);
    rst_n = 1'b1;
    cycles(4);
    expect_idle("after reset");
    expect_runs(0, "after reset");

    // pulse of two cycles
    pulse(2, 4);
    if (!test) fail("pulse did not start a run");
    cycles(RUN);
    expect_idle("after pulsed run");
    expect_runs(1, "pulsed start");

    // level held far past the end of the run
    test_en = 1'b1;
    cycles(3 * RUN);
    expect_idle("with test_en held");
    expect_runs(1, "held start");
    test_en = 1'b0;
    cycles(4);

    // changes during a run are ignored
    pulse(3, HOLD);
    pulse(3, HOLD);
    test_en = 1'b1;
    cycles(2 * RUN);
    expect_runs(1, "toggled during a run");
    test_en = 1'b0;
    cycles(4);

    // reset in the middle of a run
    pulse(3, HOLD + 5);
    #(PERIOD * 0.3);
    rst_n = 1'b0;
    #1;
    expect_idle("during reset");
    #(PERIOD * 2);
    rst_n = 1'b1;
    cycles(RUN + 8);
    expect_idle("after reset in a run");
    expect_runs(1, "reset in a run");

    // test_en already high when reset ends
    rst_n = 1'b0;
    test_en = 1'b1;
    cycles(2);
    rst_n = 1'b1;
    cycles(RUN + 8);
    expect_runs(0, "held through reset");
    test_en = 1'b0;
    cycles(4);
    pulse(2, RUN + 8);
    expect_runs(1, "first edge after reset");
    expect_idle("at the end");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
