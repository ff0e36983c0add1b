// Real-number model of the sasskinlog analog channel, driven by sas_ctrl.
//
// The amplifier turns the skin current into V0 = G x drive x Rt, the storage
// capacitor holds it across the feedback resistor (so the amplifier's offset
// drops out) with the sampling gain and the charge that Transfer adds once,
// and every share multiplies the stored voltage by zeta and pulls it towards
// V*. The latch compares it with the threshold at each strobe. Supply steps
// reach the sample through a window table and the strobe through the supply
// moved since stor was frozen. After Transfer the switch supply vdd_sw recovers
// from the dip that the opening of in and out and the closing of ref leave on
// it, and stor follows it through its coupling. Every figure is read from a
// parameter file written from block runs at one corner; the defaults are the
// ideal design.

`timescale 1ns / 1ps

module sas_model (
    input  logic ph_in,
    input  logic ph_out,
    input  logic ph_ref,
    input  logic ph_share,
    input  logic ph_empty,
    input  logic strobe,
    output logic cmp
);

  localparam int WINDOW_POINTS = 32;

  // The front deck reads V0 90 ns after ref closes. At 10 MHz sas_ctrl shares 10 ns after that
  // reading and every 400 ns, and strobes 150 ns after each share.
  localparam real HOLD_READ = 90.0;
  localparam real FIRST_SHARE = 10.0;
  localparam real CYCLE = 400.0;
  localparam real STROBE_AFTER_SHARE = 150.0;

  // Electrode and amplifier
  real conductance = 5e-6;
  real drive = 0.4;
  real transimpedance = 25e3;

  // Sample and Transfer: held = sample_gain x V0 + sample_curvature x V0^2 + injection
  real sample_gain = 1.0;
  real sample_curvature = 0.0;
  real injection = 0.0;

  // Serial cell by part of the range: V(n+1) = zeta V(n) + (1 - zeta) V*
  real middle_floor = 0.050;
  real high_floor = 0.200;
  real zeta_low = 50.0 / 51.0, zeta_middle = 50.0 / 51.0, zeta_high = 50.0 / 51.0;
  real vstar_low = 0.0, vstar_middle = 0.0, vstar_high = 0.0;

  // After Transfer: stor follows vdd_sw as it recovers,
  // recovery x (1 - exp(-t / recovery_tau)) from the front deck's reading of V0,
  // and gains settling once by the first strobe
  real recovery = 0.0;
  real recovery_tau = 2000.0;
  real settling = 0.0;

  // Comparator, referred to stor - vcm
  real threshold = 0.016;
  real offset = 0.0;
  real strobe_supply_gain = 0.0;

  // Part of the last share's drop on stor that the preamplifier has not followed by the strobe
  real strobe_lag = 0.0;

  // Sampled error per volt of supply step, against the step's time after in opens (ns). The
  // sensitivity jumps as in and out open, so the table is read within each interval between
  // their openings and held flat from an interval's outer points to its edges.
  int  window_points = 0;
  real window_time[WINDOW_POINTS];
  real window_gain[WINDOW_POINTS];

  // State
  real v0, held, stored;
  real supply = 0.0, supply_at_hold = 0.0;
  real in_opened = -1e9, out_opened = -1e9;
  real read_time = 0.0, recovered = 0.0, drop = 0.0;
  bit  holding = 1'b0, first_share = 1'b0;
  real edge_time[$];
  real edge_size[$];

  initial cmp = 1'b0;

  // Supply steps, relative to the nominal supply
  task automatic supply_step(real size);
    supply += size;
    edge_time.push_back($realtime);
    edge_size.push_back(size);
    if (edge_time.size() > 8) begin
      void'(edge_time.pop_front());
      void'(edge_size.pop_front());
    end
  endtask

  // 0 before in opens, 1 until out opens, 2 after
  function automatic int interval(real after_open, real out_after_in);
    return int'(after_open >= 0.0) + int'(after_open >= out_after_in);
  endfunction

  function automatic real window(real after_open, real out_after_in);
    int i, side;
    if (window_points < 2 || after_open < window_time[0] || after_open > window_time[window_points-1])
      return 0.0;
    side = interval(after_open, out_after_in);
    i = 1;
    while (window_time[i] < after_open) i++;
    if (interval(window_time[i], out_after_in) != side) return window_gain[i-1];
    if (interval(window_time[i-1], out_after_in) != side) return window_gain[i];
    return window_gain[i-1] + (window_gain[i] - window_gain[i-1])
           * (after_open - window_time[i-1]) / (window_time[i] - window_time[i-1]);
  endfunction

  function automatic real share(real value);
    if (value >= high_floor) return zeta_high * value + (1.0 - zeta_high) * vstar_high;
    if (value >= middle_floor) return zeta_middle * value + (1.0 - zeta_middle) * vstar_middle;
    return zeta_low * value + (1.0 - zeta_low) * vstar_low;
  endfunction

  function automatic real held_level(real sampled);
    return sample_gain * sampled + sample_curvature * sampled * sampled + injection;
  endfunction

  // Recovery on stor since the reading of V0, t in ns after it
  function automatic real recovery_at(real t);
    return t > 0.0 ? recovery * (1.0 - $exp(-t / recovery_tau)) : 0.0;
  endfunction

  function automatic real level_at_strobe();
    return threshold + offset + strobe_supply_gain * (supply - supply_at_hold);
  endfunction

  // Code that the recurrence gives on a quiet supply, for the logic bench. The 224th strobe
  // decides between 223 and over-range, as in sas_ctrl.
  function automatic int quiet_code();
    real value, last, time_now, previous, fall;
    int n;
    time_now = FIRST_SHARE;
    previous = held_level(conductance * drive * transimpedance) + recovery_at(time_now);
    value = share(previous);
    fall = previous - value;
    value += settling;
    last = recovery_at(time_now);
    n = 0;
    while (value + recovery_at(time_now + STROBE_AFTER_SHARE) - last + strobe_lag * fall > threshold + offset
           && n < 223) begin
      time_now += CYCLE;
      previous = value + recovery_at(time_now) - last;
      value = share(previous);
      fall = previous - value;
      last = recovery_at(time_now);
      n++;
    end
    quiet_code = value + recovery_at(time_now + STROBE_AFTER_SHARE) - last + strobe_lag * fall > threshold + offset
                 ? 255 : n;
  endfunction

  // Sample: the amplifier's V0 across its feedback resistor
  always @(posedge ph_in) begin
    holding = 1'b0;
    v0 = conductance * drive * transimpedance;
  end

  always @(negedge ph_in) in_opened = $realtime;

  always @(negedge ph_out) begin
    out_opened = $realtime;
    held = held_level(v0);
    stored = held;
    holding = 1'b1;
  end

  // Transfer ends as ref closes: supply steps in the window land on the held charge, and the
  // strobe term takes the steps from the opening of out on. A step at the very instant out opens
  // belongs to the strobe term whichever process runs first, as in the window's table.
  always @(posedge ph_ref) begin
    if (holding) begin
      supply_at_hold = supply;
      foreach (edge_time[i]) begin
        stored += edge_size[i] * window(edge_time[i] - in_opened, out_opened - in_opened);
        if (edge_time[i] >= out_opened) supply_at_hold -= edge_size[i];
      end
      read_time = $realtime + HOLD_READ;
      recovered = 0.0;
      first_share = 1'b1;
    end
  end

  // Share, or back to Idle when empty closes with it
  always @(posedge ph_share) begin
    #1;
    if (ph_empty) begin
      holding = 1'b0;
      stored  = 0.0;
    end else if (holding) begin
      drop = stored + recovery_at($realtime - read_time) - recovered;
      stored = share(drop);
      drop -= stored;
      recovered = recovery_at($realtime - read_time);
      if (first_share) stored += settling;
      first_share = 1'b0;
    end
  end

  always @(posedge strobe)
    cmp <= #5 (stored + recovery_at($realtime - read_time) - recovered + strobe_lag * drop > level_at_strobe());

  // Parameters: one 'name value' a line, and 'window time_ns gain' lines in time order
  task automatic load(string path);
    int file, count;
    logic [8*24-1:0] name;  // $fscanf's %s fills a vector, not a string, in Icarus
    real value, gain;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sas_model: cannot open %s", path);
    window_points = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f", name, value);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "sas_model: cannot read '%s' in %s", name, path);
      case (name)
        "transimpedance": transimpedance = value;
        "drive": drive = value;
        "sample_gain": sample_gain = value;
        "sample_curvature": sample_curvature = value;
        "injection": injection = value;
        "zeta_low": zeta_low = value;
        "zeta_middle": zeta_middle = value;
        "zeta_high": zeta_high = value;
        "vstar_low": vstar_low = value;
        "vstar_middle": vstar_middle = value;
        "vstar_high": vstar_high = value;
        "threshold": threshold = value;
        "offset": offset = value;
        "strobe_supply_gain": strobe_supply_gain = value;
        "strobe_lag": strobe_lag = value;
        "recovery": recovery = value;
        "recovery_tau": recovery_tau = value;
        "settling": settling = value;
        "window": begin
          if ($fscanf(file, "%f", gain) != 1 || window_points == WINDOW_POINTS
              || (window_points > 0 && value <= window_time[window_points-1]))
            $fatal(1, "sas_model: bad window line in %s", path);
          window_time[window_points] = value;
          window_gain[window_points] = gain;
          window_points++;
        end
        default: $fatal(1, "sas_model: unknown parameter '%s' in %s", name, path);
      endcase
    end
    $fclose(file);
    if (recovery_tau <= 0.0) $fatal(1, "sas_model: recovery_tau %g in %s is not positive", recovery_tau, path);
  endtask

endmodule
