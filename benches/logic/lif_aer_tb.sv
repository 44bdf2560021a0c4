// Self-checking testbench of lif_aer around a behavioural model of eight channels.
`timescale 1ns / 1ps
module lif_aer_tb;

  // CHANNEL AT TT
  localparam real C_MEMBRANE = 1.73;        // pF, C_m with its extracted wiring
  localparam real V_THRESHOLD = 0.297;      // V
  localparam real I_LEAK = 1.0;             // nA, leak code 1
  localparam real T_DEAD = 600.0;           // ns, crossing to release
  localparam real T_REF = 190.0;            // ns, SPIKE width
  localparam real TAU_THRESHOLD = 7600.0;   // ns, V_TH within 1% about 35 us after an enable
  localparam real I_LOW = 0.5;              // nA
  localparam real I_HIGH = 200.0;           // nA

  // STIMULUS
  localparam real PERIOD_SHORT = 100.0;     // ns, 10 MHz
  localparam real PERIOD_LONG = 1000.0;     // ns, 1 MHz
  localparam real EN_HIGH_MEAN = 400e3;     // ns
  localparam real EN_LOW_MEAN = 40e3;       // ns
  localparam real STRAY_SHARE = 0.3;        // disabled spells in which the channel keeps firing
  localparam real SAME_CURRENT_SHARE = 0.2; // channels on the segment's shared input
  localparam real TOGETHER_SHARE = 0.15;    // segments that enable every channel at one instant
  localparam real TOGETHER_GAP = 10e3;      // ns
  localparam real RESET_SHARE = 0.2;        // segments that start with a reset
  localparam int  SEGMENT_CYCLES = 4000;
  localparam int  EVENT_TARGET = 100000;
  localparam int  SEGMENT_LIMIT = 3000;
  localparam int  DRAIN_CYCLES = 64;

  // CHECKS
  localparam int  LATENCY_LIMIT = 12;       // CLK cycles
  localparam int  WINDOW_CYCLES = 3;        // either outcome within this of an EN or reset edge
  localparam int  QUIET_CYCLES = 14;
  localparam int  DEPTH = 256;

  localparam real NEVER = 1.0e18;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic [7:0] SPIKE = '0;
  logic [7:0] EN = '0;
  logic       EV_READY = 1'b0;
  logic       EV_VALID;
  logic [2:0] EV_ADDR;
  logic       OVERFLOW;

  lif_aer dut (
    .CLK      (CLK),
    .RST_N    (RST_N),
    .SPIKE    (SPIKE),
    .EN       (EN),
    .EV_VALID (EV_VALID),
    .EV_ADDR  (EV_ADDR),
    .EV_READY (EV_READY),
    .OVERFLOW (OVERFLOW)
  );

  // RANDOM STREAMS
  // xorshift64*, one stream each for the segments, the enables, the receiver and the stray spells,
  // so that a change in one part of the stimulus leaves the others as they were.
  localparam int STREAM_SEGMENT = 0;
  localparam int STREAM_ENABLE = 1;
  localparam int STREAM_READY = 2;
  localparam int STREAM_STRAY = 3;

  logic [63:0] state [4];

  function automatic real uniform(input int stream);
    logic [63:0] x;
    real r;
    x = state[stream];
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    state[stream] = x;
    x = x * 64'd2685821657736338717;
    r = x >> 11;
    return r / 9007199254740992.0;
  endfunction

  function automatic real log_uniform(input int stream, input real low, input real high);
    return low * $pow(high / low, uniform(stream));
  endfunction

  function automatic real exponential(input int stream, input real mean);
    return -mean * $ln(1.0 - uniform(stream));
  endfunction

  // CLOCK
  real clock_period = PERIOD_SHORT;
  real window_period = PERIOD_SHORT;        // the longer of this segment's period and the last

  always #(clock_period / 2.0) CLK = ~CLK;

  // CHANNEL MODEL
  real current [8];                         // nA
  real membrane [8];                        // V at membrane_time
  real membrane_time [8];
  real enable_time [8];                     // V_TH climbs from zero after this
  bit  firing [8];
  bit  committed [8];                       // crossing passed, pulse on its way
  real next_cross [8];
  real next_rise [8];
  real next_fall [8];
  real next_toggle [8];
  real last_toggle [8];

  function automatic real threshold(input int i, input real t);
    if (t <= enable_time[i]) return 0.0;
    return V_THRESHOLD * (1.0 - $exp(-(t - enable_time[i]) / TAU_THRESHOLD));
  endfunction

  function automatic real slope(input int i);
    real s;
    s = (current[i] - I_LEAK) / C_MEMBRANE * 1.0e-6;   // V/ns
    return s > 0.0 ? s : 0.0;
  endfunction

  // Time from now at which the membrane ramp meets the climbing threshold. The difference of the
  // two is convex in time, so Newton's method from the settled crossing comes down onto the root.
  function automatic real crossing(input int i, input real now);
    real s, v, t, f, d;
    s = slope(i);
    v = membrane[i] + s * (now - membrane_time[i]);
    if (v >= threshold(i, now)) return now;
    if (s <= 0.0) return NEVER;
    t = now + (V_THRESHOLD - v) / s;
    for (int n = 0; n < 40; n++) begin
      f = v + s * (t - now) - threshold(i, t);
      if (f <= 1.0e-9) break;
      d = s;
      if (t > enable_time[i]) d = s - V_THRESHOLD / TAU_THRESHOLD * $exp(-(t - enable_time[i]) / TAU_THRESHOLD);
      t = t - f / d;
    end
    return t;
  endfunction

  task automatic hold_membrane(input int i, input real now);
    membrane[i] = membrane[i] + slope(i) * (now - membrane_time[i]);
    if (membrane[i] < 0.0) membrane[i] = 0.0;
    membrane_time[i] = now;
  endtask

  task automatic plan(input int i, input real now);
    if (committed[i]) return;
    next_cross[i] = firing[i] ? crossing(i, now) : NEVER;
  endtask

  // CHECKER STATE
  // Expected spikes must be reported, and optional ones, near an EN or reset edge, may be. Each
  // spike carries the number of moving CLK edges seen before it. An edge is moving unless the bus
  // was stalled (EV_VALID high and EV_READY low), and the latency of a spike is the number of
  // moving edges from the later of its own edge and the last load of its channel.
  int  failures = 0;
  int  lost_events = 0;
  int  false_events = 0;
  int  causeless_overflows = 0;
  int  missed_overflows = 0;
  int  events = 0;
  int  max_latency = 0;
  int  overflows = 0;
  int  segments = 0;
  bit  judging = 1'b0;
  bit  stopped = 1'b0;

  real expected [8][DEPTH];
  int  expected_stamp [8][DEPTH];
  int  expected_head [8];
  int  expected_tail [8];
  real optional [8][DEPTH];
  int  optional_head [8];
  int  optional_tail [8];
  int  last_load [8];
  int  last_activity [8];
  int  peak_backlog [8];
  int  moving_edges = 0;
  real edge_time [3];                       // last three rising CLK edges, newest first
  bit  edge_unchecked = 1'b0;               // a rising edge that the checker has not counted yet
  bit  valid_before = 1'b0;
  bit  ready_before = 1'b0;
  bit  overflow_before = 1'b0;
  bit  overflow_due = 1'b0;
  real reset_rise = -NEVER;
  real reset_rise_next = NEVER;

  task automatic clear_accounts();
    for (int i = 0; i < 8; i++) begin
      expected_head[i] = 0;
      expected_tail[i] = 0;
      optional_head[i] = 0;
      optional_tail[i] = 0;
      last_load[i] = moving_edges;
      last_activity[i] = moving_edges;
      peak_backlog[i] = 0;
    end
    overflow_due = 1'b0;
  endtask

  function automatic int backlog(input int i);
    return (expected_tail[i] - expected_head[i]) + (optional_tail[i] - optional_head[i]);
  endfunction

  function automatic int waited(input int i);
    int start;
    start = expected_stamp[i][expected_head[i] % DEPTH];
    if (last_load[i] > start) start = last_load[i];
    return moving_edges - start;
  endfunction

  function automatic bit near(input real t, input real edge_at);
    return t - edge_at <= WINDOW_CYCLES * window_period && edge_at - t <= WINDOW_CYCLES * window_period;
  endfunction

  task automatic record_spike(input int i, input real t);
    bit is_optional;
    if (!judging) return;
    is_optional = near(t, last_toggle[i]) || near(t, next_toggle[i])
                  || near(t, reset_rise) || near(t, reset_rise_next);
    if (!RST_N && !is_optional) return;
    if (!EN[i] && !is_optional) return;
    if (is_optional) begin
      if (optional_tail[i] - optional_head[i] >= DEPTH) $fatal(1, "optional queue of channel %0d full", i);
      optional[i][optional_tail[i] % DEPTH] = t;
      optional_tail[i]++;
    end else begin
      if (expected_tail[i] - expected_head[i] >= DEPTH) $fatal(1, "expected queue of channel %0d full", i);
      expected[i][expected_tail[i] % DEPTH] = t;
      expected_stamp[i][expected_tail[i] % DEPTH] = moving_edges + (edge_unchecked && (ready_before || !valid_before));
      expected_tail[i]++;
    end
    last_activity[i] = moving_edges;
    if (backlog(i) > peak_backlog[i]) peak_backlog[i] = backlog(i);
  endtask

  // An EN edge that was not planned when a spike was recorded still opens its window, so the
  // spikes of that channel just before it become optional.
  task automatic open_window(input int i, input real now);
    real t;
    int  k;
    while (expected_tail[i] > expected_head[i]
           && now - expected[i][(expected_tail[i] - 1) % DEPTH] <= WINDOW_CYCLES * window_period) begin
      expected_tail[i]--;
      t = expected[i][expected_tail[i] % DEPTH];
      if (optional_tail[i] - optional_head[i] >= DEPTH) $fatal(1, "optional queue of channel %0d full", i);
      k = optional_tail[i];
      optional_tail[i]++;
      while (k > optional_head[i] && optional[i][(k - 1) % DEPTH] > t) begin
        optional[i][k % DEPTH] = optional[i][(k - 1) % DEPTH];
        k--;
      end
      optional[i][k % DEPTH] = t;
    end
  endtask

  // CHECKER
  // Runs at the falling CLK edge on what the rising edge before it did, then moves EV_READY.
  // A load is a new event on the bus.
  always @(negedge CLK) begin
    bit loaded;
    bit moving;
    int i;
    int owed;

    loaded = EV_VALID && (!valid_before || ready_before);
    moving = ready_before || !valid_before;
    if (moving) moving_edges++;
    edge_unchecked = 1'b0;

    if (judging && RST_N) begin
      if (loaded) begin
        i = EV_ADDR;
        events++;
        // A spike needs two edges in the synchroniser and one in the count before its load.
        if (expected_tail[i] > expected_head[i] && expected[i][expected_head[i] % DEPTH] < edge_time[2]) begin
          if (waited(i) > max_latency) max_latency = waited(i);
          expected_head[i]++;
        end else if (optional_tail[i] > optional_head[i] && optional[i][optional_head[i] % DEPTH] < edge_time[2]) begin
          optional_head[i]++;
        end else begin
          false_events++;
          $display("false event: channel %0d at %0.1f ns", i, $realtime);
        end
        last_load[i] = moving_edges;
        last_activity[i] = moving_edges;
      end

      for (int c = 0; c < 8; c++) begin
        while (expected_tail[c] > expected_head[c] && waited(c) > LATENCY_LIMIT) begin
          lost_events++;
          $display("lost or late event: channel %0d, spike at %0.1f ns, seen at %0.1f ns",
                   c, expected[c][expected_head[c] % DEPTH], $realtime);
          expected_head[c]++;
        end
        // Once a channel has been quiet long enough, every spike it had is settled, so the
        // optional ones left were dropped.
        if (moving_edges - last_activity[c] >= QUIET_CYCLES && expected_tail[c] == expected_head[c]) begin
          expected_head[c] = 0;
          expected_tail[c] = 0;
          optional_head[c] = 0;
          optional_tail[c] = 0;
        end
      end

      if (OVERFLOW && !overflow_before) begin
        int peak;
        peak = 0;
        for (int c = 0; c < 8; c++) if (peak_backlog[c] > peak) peak = peak_backlog[c];
        if (peak < 6) begin
          causeless_overflows++;
          $display("OVERFLOW without cause at %0.1f ns, largest backlog %0d", $realtime, peak);
        end
        overflows++;
        judging = 1'b0;
      end else if (overflow_due && !OVERFLOW) begin
        missed_overflows++;
        $display("OVERFLOW missing at %0.1f ns", $realtime);
        judging = 1'b0;
      end

      // Expected spikes that have passed the synchroniser and are not loaded are a lower bound
      // on what the readout owes, and six of them must raise OVERFLOW by the next edge.
      overflow_due = 1'b0;
      for (int c = 0; c < 8; c++) begin
        owed = 0;
        for (int k = expected_head[c]; k < expected_tail[c]; k++)
          if (expected[c][k % DEPTH] < edge_time[2]) owed++;
        if (owed >= 6) overflow_due = 1'b1;
      end
    end

    valid_before = EV_VALID;
    overflow_before = OVERFLOW;
    ready_before = next_ready(ready_before);
    EV_READY <= ready_before;
  end

  always @(posedge CLK) begin
    edge_time[2] = edge_time[1];
    edge_time[1] = edge_time[0];
    edge_time[0] = $realtime;
    edge_unchecked = 1'b1;
  end

  // RECEIVER
  // Mostly ready, with short random stalls and now and then a long one that a fast segment
  // cannot ride out without OVERFLOW.
  int stall_left = 0;
  bit sweep = 1'b0;

  function automatic bit next_ready(input bit ready);
    if (stopped || sweep) return 1'b1;
    if (stall_left > 0) begin
      stall_left--;
      return 1'b0;
    end
    if (uniform(STREAM_READY) < 0.0001) begin
      stall_left = 20 + int'(uniform(STREAM_READY) * 180.0);
      return 1'b0;
    end
    if (ready) return uniform(STREAM_READY) >= 0.05;
    return uniform(STREAM_READY) < 0.3;
  endfunction

  // SCHEDULER
  real segment_end;
  real reset_fall_at = NEVER;
  real reset_rise_at = NEVER;

  task automatic toggle(input int i, input real now);
    if (judging) open_window(i, now);
    EN[i] = ~EN[i];
    last_toggle[i] = now;
    if (EN[i]) begin
      enable_time[i] = now;
      firing[i] = 1'b1;
      if (!committed[i]) begin
        membrane[i] = 0.0;
        membrane_time[i] = now;
      end
      next_toggle[i] = sweep ? NEVER : now + exponential(STREAM_ENABLE, EN_HIGH_MEAN);
    end else begin
      hold_membrane(i, now);
      // A stray spell keeps the channel firing with its threshold settled, which the pins
      // allow nowhere but which tests the mask.
      firing[i] = uniform(STREAM_STRAY) < STRAY_SHARE;
      enable_time[i] = -NEVER;
      next_toggle[i] = now + exponential(STREAM_ENABLE, EN_LOW_MEAN);
    end
    plan(i, now);
  endtask

  task automatic start_segment(input real now, input real period, input real input_current,
                               input bit reset);
    real shared;
    bit  together;
    window_period = period > clock_period ? period : clock_period;
    clock_period = period;
    together = input_current <= 0.0 && uniform(STREAM_SEGMENT) < TOGETHER_SHARE;
    shared = log_uniform(STREAM_SEGMENT, I_LOW, I_HIGH);
    for (int i = 0; i < 8; i++) begin
      hold_membrane(i, now);
      if (input_current > 0.0) current[i] = input_current;
      else if (together || uniform(STREAM_SEGMENT) < SAME_CURRENT_SHARE) current[i] = shared;
      else current[i] = log_uniform(STREAM_SEGMENT, I_LOW, I_HIGH);
      plan(i, now);
    end
    // Every channel off and on again at one instant, with one input, so that all eight fire in
    // the same CLK cycle.
    if (together)
      for (int i = 0; i < 8; i++) begin
        if (EN[i]) toggle(i, now);
        next_toggle[i] = now + TOGETHER_GAP;
      end
    if (reset) begin
      reset_fall_at = now + uniform(STREAM_SEGMENT) * period;
      reset_rise_at = reset_fall_at + (0.5 + 3.0 * uniform(STREAM_SEGMENT)) * period;
      reset_rise_next = reset_rise_at;
    end
    segment_end = now + SEGMENT_CYCLES * period;
    segments++;
  endtask

  task automatic run_until(input real finish);
    real now, t;
    forever begin
      t = finish;
      if (reset_fall_at < t) t = reset_fall_at;
      if (reset_rise_at < t) t = reset_rise_at;
      for (int i = 0; i < 8; i++) begin
        if (next_cross[i] < t) t = next_cross[i];
        if (next_rise[i] < t) t = next_rise[i];
        if (next_fall[i] < t) t = next_fall[i];
        if (next_toggle[i] < t) t = next_toggle[i];
      end
      // A delay under the time precision rounds to zero, so the event time itself is taken.
      if (t > $realtime) #(t - $realtime);
      now = t > $realtime ? t : $realtime;

      if (reset_fall_at <= now) begin
        RST_N = 1'b0;
        reset_fall_at = NEVER;
        clear_accounts();
        judging = 1'b1;
      end
      if (reset_rise_at <= now) begin
        RST_N = 1'b1;
        reset_rise = now;
        reset_rise_at = NEVER;
        reset_rise_next = NEVER;
      end
      for (int i = 0; i < 8; i++) begin
        if (next_toggle[i] <= now && !stopped) toggle(i, now);
        if (next_cross[i] <= now) begin
          committed[i] = 1'b1;
          next_rise[i] = next_cross[i] + (T_DEAD - T_REF);
          next_fall[i] = next_cross[i] + T_DEAD;
          next_cross[i] = NEVER;
        end
        if (next_rise[i] <= now) begin
          SPIKE[i] = 1'b1;
          next_rise[i] = NEVER;
          record_spike(i, now);
        end
        if (next_fall[i] <= now) begin
          SPIKE[i] = 1'b0;
          next_fall[i] = NEVER;
          committed[i] = 1'b0;
          membrane[i] = 0.0;
          membrane_time[i] = now;
          plan(i, now);
        end
      end
      if (now >= finish) return;
    end
  endtask

  task automatic stop_channels(input real now);
    stopped = 1'b1;
    for (int i = 0; i < 8; i++) begin
      firing[i] = 1'b0;
      next_toggle[i] = NEVER;
      plan(i, now);
    end
  endtask

  // CLOCK SWEEP
  // Eight channels at one input, enabled together after a reset, with the receiver always
  // ready. Each CLK from 10 MHz down in steps of 0.1 MHz runs 2 ms, and the least CLK above
  // which no run raised OVERFLOW is printed.
  task automatic clock_sweep(input real input_current);
    real least;
    real now;
    bit  clean;
    least = 0.0;
    clean = 1'b1;
    for (int step = 100; step >= 10; step--) begin
      now = $realtime;
      for (int i = 0; i < 8; i++) begin
        EN[i] = 1'b0;
        firing[i] = 1'b0;
        plan(i, now);
      end
      run_until(now + 5000.0);
      now = $realtime;
      start_segment(now, 1.0e4 / step, input_current, 1'b1);
      run_until(reset_rise_at + 1.0);
      now = $realtime;
      for (int i = 0; i < 8; i++) begin
        last_toggle[i] = -NEVER;
        toggle(i, now);
      end
      run_until(now + 2.0e6);
      if (OVERFLOW) clean = 1'b0;
      if (clean) least = step / 10.0;
    end
    $display("least_clock_mhz = %0.1f", least);
    $display("input_na = %0.1f", input_current);
    $display("failures = %0d", lost_events + false_events + causeless_overflows + missed_overflows);
  endtask

  // MAIN
  initial begin
    int seed;
    real input_current;

    seed = 11;
    void'($value$plusargs("seed=%d", seed));
    state[STREAM_SEGMENT] = 64'h9E3779B97F4A7C15 ^ seed;
    state[STREAM_ENABLE] = 64'hD1B54A32D192ED03 ^ seed;
    state[STREAM_READY] = 64'hA0761D6478BD642F ^ seed;
    state[STREAM_STRAY] = 64'hE7037ED1A0B428DB ^ seed;
    for (int k = 0; k < 3; k++) edge_time[k] = -NEVER;

    for (int i = 0; i < 8; i++) begin
      current[i] = 0.0;
      membrane[i] = 0.0;
      membrane_time[i] = 0.0;
      enable_time[i] = 0.0;
      firing[i] = 1'b0;
      committed[i] = 1'b0;
      next_cross[i] = NEVER;
      next_rise[i] = NEVER;
      next_fall[i] = NEVER;
      next_toggle[i] = NEVER;
      last_toggle[i] = -NEVER;
    end

    if ($value$plusargs("sweep=%f", input_current)) begin
      sweep = 1'b1;
      clock_sweep(input_current);
      $finish;
    end

    // Power-up: every channel enabled at once behind a reset, V_TH climbing from zero.
    start_segment(0.0, PERIOD_LONG / 2.0, 0.0, 1'b1);
    run_until(reset_rise_at + 1.0);
    for (int i = 0; i < 8; i++) toggle(i, $realtime);

    while (events < EVENT_TARGET) begin
      real period;
      bit reset;
      run_until(segment_end);
      if (segments >= SEGMENT_LIMIT) $fatal(1, "%0d segments gave only %0d events", segments, events);
      period = log_uniform(STREAM_SEGMENT, PERIOD_SHORT, PERIOD_LONG);
      reset = !judging || uniform(STREAM_SEGMENT) < RESET_SHARE;
      start_segment($realtime, period, 0.0, reset);
    end

    stop_channels($realtime);
    run_until($realtime + DRAIN_CYCLES * clock_period);
    for (int i = 0; i < 8; i++)
      if (judging && expected_tail[i] > expected_head[i]) begin
        lost_events += expected_tail[i] - expected_head[i];
        $display("lost at the end: channel %0d, %0d events", i, expected_tail[i] - expected_head[i]);
      end

    failures = lost_events + false_events + causeless_overflows + missed_overflows;
    $display("failures = %0d", failures);
    $display("events = %0d", events);
    $display("max_latency_cycles = %0d", max_latency);
    $display("lost_events = %0d", lost_events);
    $display("false_events = %0d", false_events);
    $display("causeless_overflows = %0d", causeless_overflows);
    $display("missed_overflows = %0d", missed_overflows);
    $display("overflows = %0d", overflows);
    $display("segments = %0d", segments);
    $display("simulated_ms = %0.3f", $realtime / 1.0e6);
    $finish;
  end

endmodule
