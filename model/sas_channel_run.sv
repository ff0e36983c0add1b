// Conversions of the model under sas_ctrl, one for each line of a run list
// ('conductance_S ripple phase_ns'). The ripple is the 50 mVpp 1 MHz square
// of the ripple row; phase_ns puts its rising edges after the clock edge on
// which start is taken.

`timescale 1ns / 1ps

module sas_channel_run;

  localparam real PERIOD = 100.0;
  localparam real RIPPLE_PERIOD = 1000.0;
  localparam real RIPPLE_STEP = 0.050;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic ph_in, ph_out, ph_ref, ph_share, ph_empty, strobe, cmp, eoc, busy;
  logic [7:0] code;

  sas_ctrl control (.*);
  sas_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  real taken;
  real phase;
  bit  ripple_on;

  // Square ripple locked to the clock edge that takes start
  task automatic ripple();
    real next, level;
    real since;
    since = $realtime - taken - phase;
    since = since - RIPPLE_PERIOD * $floor(since / RIPPLE_PERIOD);
    level = since < RIPPLE_PERIOD / 2 ? RIPPLE_STEP / 2 : -RIPPLE_STEP / 2;
    model.supply_step(level - model.supply);
    next = $realtime + (since < RIPPLE_PERIOD / 2 ? RIPPLE_PERIOD / 2 - since : RIPPLE_PERIOD - since);
    forever begin
      #(next - $realtime);
      level = -level;
      model.supply_step(2.0 * level);
      next += RIPPLE_PERIOD / 2;
    end
  endtask

  initial begin
    string params, runs;
    int file, count, index;
    real conductance;
    int on;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("runs=%s", runs)) $fatal(1, "no +runs=FILE");
    model.load(params);
    file = $fopen(runs, "r");
    if (file == 0) $fatal(1, "cannot open %s", runs);

    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);

    index = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %d %f\n", conductance, on, phase);
      if (count <= 0) break;
      if (count != 3) $fatal(1, "cannot read line %0d of %s", index + 1, runs);
      model.conductance = conductance;
      ripple_on = on != 0;

      // start is taken on the rising edge after it is asserted
      @(negedge clk) start = 1'b1;
      @(posedge clk) taken = $realtime;
      #1 start = 1'b0;
      fork : supply
        if (ripple_on) ripple();
        else model.supply_step(-model.supply);
      join_none
      @(posedge eoc);
      disable supply;
      #1 $display("run %0d conductance %g ripple %0d phase %0.1f code %0d", index, conductance, on, phase, code);
      index++;
      repeat (20) @(posedge clk);
    end
    $fclose(file);
    if (index == 0) $fatal(1, "no runs in %s", runs);
    $finish;
  end

endmodule
