// Self-checking testbench of sas_ctrl around the real-number model of the channel

`timescale 1ns / 1ps

module tb_sas_ctrl;

  localparam real PERIOD = 100.0;

  logic clk = 1'b0, start = 1'b0;
  logic rst_n;
  logic ph_in, ph_out, ph_ref, ph_share, ph_empty, strobe, cmp, eoc, busy;
  logic [7:0] code;

  int failures = 0;
  int unknowns = 0;

  sas_ctrl dut (.*);
  sas_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(string text);
    failures++;
    $display("FAIL %0t: %s", $realtime, text);
  endtask

  // Break before make: a switch that closes must find its node's other
  // switches open for at least half a clock.
  realtime last_open_in = -1e9, last_open_out = -1e9, last_open_ref = -1e9;
  realtime last_open_share = -1e9, last_open_empty = -1e9;
  realtime last_switch_edge = -1e9;
  always @(negedge ph_in) last_open_in = $realtime;
  always @(negedge ph_out) last_open_out = $realtime;
  always @(negedge ph_ref) last_open_ref = $realtime;
  always @(negedge ph_share) last_open_share = $realtime;
  always @(negedge ph_empty) last_open_empty = $realtime;
  always @(ph_in or ph_out or ph_ref or ph_share or ph_empty) last_switch_edge = $realtime;

  function automatic bit too_close(realtime other);
    return $realtime - other < PERIOD / 2;
  endfunction

  always @(posedge ph_in) begin
    if (ph_ref || too_close(last_open_ref)) fail("in closed without half a clock after ref opened");
  end
  always @(posedge ph_ref) begin
    if (ph_in || too_close(last_open_in)) fail("ref closed without half a clock after in opened");
  end
  always @(posedge ph_out) begin
    if (ph_share || too_close(last_open_share)) fail("out closed without half a clock after share opened");
  end
  always @(posedge ph_share) begin
    if (ph_out || too_close(last_open_out)) fail("share closed without half a clock after out opened");
    if (busy && (ph_empty || too_close(last_open_empty))) fail("share closed without half a clock after empty opened");
  end
  always @(posedge ph_empty) begin
    if (ph_share && busy) fail("empty closed while share was closed during a conversion");
    if (busy && too_close(last_open_share)) fail("empty closed without half a clock after share opened");
  end

  // Charge-freezing edges of the sample and the strobe sit on falling clock edges
  always @(negedge ph_in) if (clk) fail("in opened on a rising clock edge");
  always @(negedge ph_out) if (clk) fail("out opened on a rising clock edge");
  always @(posedge strobe) begin
    if (clk) fail("strobe rose on a rising clock edge");
    if ($realtime - last_switch_edge < PERIOD / 2) fail("strobe within half a clock of a switch edge");
    if (!ph_ref || ph_share || ph_empty || ph_in || ph_out) fail("strobe outside the pause after share");
  end

  // Phase order within a cycle: share closes and opens, strobe, empty closes and opens.
  // Each check runs 1 ns after its edge so that busy has settled; the last cycle's return
  // to Idle, which closes share and empty together, is left to the Idle check.
  typedef enum {NONE, REF_CLOSED, SHARE_CLOSED, SHARE_OPENED, STROBED, EMPTY_CLOSED, EMPTY_OPENED} step_t;
  step_t last_step = NONE;
  realtime last_strobe = -1e9;

  task automatic next_step(input step_t current, input step_t previous, input step_t previous_alt);
    if (busy && last_step != NONE && last_step != previous && last_step != previous_alt)
      fail($sformatf("%s after %s", current.name(), last_step.name()));
    if (busy) last_step = current;
    else last_step = NONE;
  endtask

  always @(posedge ph_ref) #1 if (busy) last_step = REF_CLOSED;
  always @(posedge ph_share) #1 if (busy) next_step(SHARE_CLOSED, EMPTY_OPENED, REF_CLOSED); else last_step = NONE;
  always @(negedge ph_share) #1 if (last_step != NONE) next_step(SHARE_OPENED, SHARE_CLOSED, SHARE_CLOSED);
  always @(posedge strobe) #1 if (last_step != NONE) next_step(STROBED, SHARE_OPENED, SHARE_OPENED);
  always @(posedge ph_empty) #1 if (last_step != NONE) next_step(EMPTY_CLOSED, STROBED, STROBED);
  always @(negedge ph_empty) #1 if (last_step != NONE) next_step(EMPTY_OPENED, EMPTY_CLOSED, REF_CLOSED);

  // The decision is registered on the edge that closes empty, so the latch must have
  // resolved a strobe in the pause before it and held since
  realtime last_cmp_edge = -1e9;
  always @(posedge strobe) last_strobe = $realtime;
  always @(cmp) last_cmp_edge = $realtime;
  always @(posedge ph_empty) begin
    if (busy && $realtime - last_strobe > PERIOD) fail("empty closed without a strobe in the pause before it");
    if (busy && $realtime - last_cmp_edge < PERIOD / 4) fail("cmp moved within a quarter clock of the edge that registers it");
  end

  // Idle holds stor, dose and bot at vcm
  always @(negedge clk) begin
    if (rst_n && !busy && !eoc && !(ph_ref && ph_share && ph_empty && !ph_in && !ph_out && !strobe))
      fail("idle does not hold ref, share and empty closed with in, out and strobe open");
  end

  // The longest conversion is 13 + 4 x 224 clocks, so a missing eoc ends the wait as a failure
  localparam int LONGEST_CLOCKS = 13 + 4 * 224 + 4;

  task automatic wait_eoc();
    int clocks = 0;
    while (!eoc && clocks <= LONGEST_CLOCKS) begin
      @(posedge clk);
      clocks++;
    end
    if (!eoc) fail("no eoc within the longest conversion");
  endtask

  // One conversion, held against the code that the model's recurrence gives
  task automatic convert(real conductance, int expected = -1);
    @(posedge clk);
    model.conductance = conductance;
    if (expected < 0) expected = model.quiet_code();
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    wait_eoc();
    if (code !== 8'(expected))
      fail($sformatf("%.3g S gave code %0d, the model gives %0d", conductance, code, expected));
    if (busy) fail("busy still high with eoc");
    @(posedge clk);
    if (eoc) fail("eoc longer than one clock");
  endtask

  // Reset test: every output known once reset is asserted
  task automatic check_known(string when);
    // Icarus 13's $isunknown can report a fully known concatenation as unknown here,
    // so the test reads the reduction XOR, which is x for any unknown or floating bit.
    if ((^{ph_in, ph_out, ph_ref, ph_share, ph_empty, strobe, code, eoc, busy}) === 1'bx) begin
      unknowns++;
      $display("UNKNOWN %0t: outputs unknown %s: %b %b %b %b %b %b %b %b %b", $realtime, when,
               ph_in, ph_out, ph_ref, ph_share, ph_empty, strobe, code, eoc, busy);
    end
  endtask

  real conductances[8] = '{1.7e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 60e-6, 70e-6};

  // Reset is asserted from time 0 with an edge, as a power-on reset does
  initial begin
    rst_n = 1'b0;
    #1 check_known("at reset");
    repeat (3) @(posedge clk);
    check_known("during reset");
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);
    check_known("after reset");

    foreach (conductances[i]) convert(conductances[i]);

    // Below the threshold after one share (V0 of 16.1 mV)
    convert(1.61e-6, 0);

    // Threshold below vcm: the count never ends and the 224-cycle path returns 255
    model.offset = -0.03;
    convert(5e-6, 255);
    model.offset = 0.0;

    // A start during a conversion is ignored
    model.conductance = 5e-6;
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    repeat (60) @(posedge clk);
    start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    wait_eoc();
    if (code !== 8'(model.quiet_code())) fail($sformatf("a start during the conversion changed its code to %0d", code));
    repeat (3) @(posedge clk);
    if (busy) fail("a start during the conversion began another one");

    // Reset in the middle of a conversion
    model.conductance = 30e-6;
    start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    repeat (40) @(posedge clk);
    rst_n <= 1'b0;
    #1 check_known("after reset during a conversion");
    if (busy || ph_in || ph_out || !ph_ref || !ph_share || !ph_empty) fail("reset does not return to idle");
    @(posedge clk) rst_n <= 1'b1;
    repeat (2) @(posedge clk);
    convert(5e-6);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
