// Self-checking testbench of sas_ctrl against an ideal serial cell

`timescale 1ns / 1ps

module tb_sas_ctrl;

  localparam real PERIOD = 100.0;
  localparam real ZETA = 50.0 / 51.0;
  localparam real VTH = 0.016;

  logic clk = 1'b0, start = 1'b0, cmp = 1'b0;
  logic rst_n;
  logic ph_in, ph_out, ph_ref, ph_share, ph_empty, strobe, eoc, busy;
  logic [7:0] code;

  int failures = 0;
  int unknowns = 0;

  sas_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Ideal cell: stor - vcm, multiplied by zeta at every share
  real stored = 0.0;
  real sampled = 0.0;
  always @(negedge ph_out) stored = sampled;
  always @(posedge ph_share) if (busy) stored = stored * ZETA;
  always @(posedge strobe) cmp <= #5 (stored > VTH);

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

  // Idle holds stor, dose and bot at vcm
  always @(negedge clk) begin
    if (rst_n && !busy && !eoc && !(ph_ref && ph_share && ph_empty && !ph_in && !ph_out && !strobe))
      fail("idle does not hold ref, share and empty closed with in, out and strobe open");
  end

  // One conversion
  task automatic convert(real level, int expected);
    realtime began;
    int shares;
    @(posedge clk);
    sampled = level;
    start <= 1'b1;
    @(posedge clk);
    began = $realtime;
    start <= 1'b0;
    shares = 0;
    while (!eoc) begin
      @(posedge clk);
      if (ph_share) shares++;
    end
    if (code !== 8'(expected))
      fail($sformatf("%.4f V gave code %0d, expected %0d", level, code, expected));
    if (busy) fail("busy still high with eoc");
    @(posedge clk);
    if (eoc) fail("eoc longer than one clock");
  endtask

  // Icarus 13 crashes on a return from inside a loop, so the loop ends by its condition
  function automatic int ideal(real level);
    int n;
    real value;
    n = 0;
    value = level * ZETA;
    while (value > VTH && n < 224) begin
      value = value * ZETA;
      n++;
    end
    ideal = value > VTH ? 255 : n;
  endfunction

  // Reset test: every output known once reset is asserted
  task automatic check_known(string when);
    if ($isunknown({ph_in, ph_out, ph_ref, ph_share, ph_empty, strobe, code, eoc, busy})) begin
      unknowns++;
      $display("UNKNOWN %0t: outputs unknown %s: %b %b %b %b %b %b %b %b %b", $realtime, when,
               ph_in, ph_out, ph_ref, ph_share, ph_empty, strobe, code, eoc, busy);
    end
  endtask

  real levels[7] = '{0.017, 0.020, 0.050, 0.100, 0.200, 0.500, 0.700};

  // Reset is asserted from time 0 with an edge, as a power-on reset does
  initial begin
    rst_n = 1'b0;
    #1 check_known("at reset");
    repeat (3) @(posedge clk);
    check_known("during reset");
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);
    check_known("after reset");

    foreach (levels[i]) convert(levels[i], ideal(levels[i]));

    // Below the threshold after one share, and the over-range path
    convert(0.0161, 0);
    convert(1.5, 255);

    // Reset in the middle of a conversion
    sampled = 0.3;
    start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    repeat (40) @(posedge clk);
    rst_n <= 1'b0;
    #1 check_known("after reset during a conversion");
    if (busy || ph_in || ph_out || !ph_ref || !ph_share || !ph_empty) fail("reset does not return to idle");
    @(posedge clk) rst_n <= 1'b1;
    repeat (2) @(posedge clk);
    convert(0.050, ideal(0.050));

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
