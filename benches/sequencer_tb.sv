`timescale 1ns / 1ps

// Self-checking testbench of the sequencer, driving the real-number model of the ladder
module sequencer_tb;

  parameter int CLOCK_HZ = 12_000_000;

  localparam real PERIOD = 1.0e9 / CLOCK_HZ;
  localparam int SYNC = 2;
  localparam int HISTORY = 1 << 20;
  localparam int MAX_EDGES = 1 << 18;
  localparam int MAX_CYCLES = 1 << 14;

  // output bits as the monitor numbers them
  localparam int SER1 = 1, PAR1 = 4, DIS = 7, PD = 8;

  // timing the sequencer must derive from its clock
  int hold_ticks = int'($ceil(1000.0 / PERIOD - 1.0e-6));
  int start_ticks = int'($ceil(10000.0 / PERIOD - 1.0e-6));
  int clamp_ticks = int'($floor(20000.0 / PERIOD + 1.0e-6));

  // the step at about 50 kHz for code 3 (40 ticks at 12 MHz)
  int base_step = int'($floor(CLOCK_HZ / 300000.0 + 0.5));

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b1;
  logic        sleep = 1'b0;
  logic [1:0]  amplitude = 2'd3;
  logic [7:0]  step_ticks;
  logic [3:0]  dead_ticks = 4'd1;
  logic        test_mode = 1'b0;
  logic [1:0]  test_level = 2'd1;
  logic [15:0] dwell_ticks = 16'd0;
  logic [3:1]  ser, par;
  logic        dis, pd;
  logic [1:0]  level;

  crest_ladder_seq #(.CLOCK_HZ(CLOCK_HZ)) sequencer (
    .clk        (clk),
    .rst_n      (rst_n),
    .enable     (enable),
    .sleep      (sleep),
    .amplitude  (amplitude),
    .step_ticks (step_ticks),
    .dead_ticks (dead_ticks),
    .test_mode  (test_mode),
    .test_level (test_level),
    .dwell_ticks(dwell_ticks),
    .ser        (ser),
    .par        (par),
    .dis        (dis),
    .pd         (pd),
    .level      (level)
  );

  crest_ladder_model model (
    .ser(ser),
    .par(par),
    .dis(dis),
    .pd (pd)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  int failures = 0;
  int tick = 0;

  task automatic miss(input string what);
    failures++;
    $display("miss at %0.3f us (tick %0d): %s", $realtime / 1000.0, tick, what);
  endtask

  function automatic string signal_name(input int s);
    if (s <= 3) return $sformatf("SER%0d", s);
    if (s <= 6) return $sformatf("PAR%0d", s - 3);
    if (s == DIS) return "DIS";
    return "PD";
  endfunction

  // Settings in effect

  function automatic int effective_dead(input int dead);
    return dead == 0 ? 1 : dead;
  endfunction

  function automatic int effective_step(input int step, input int dead);
    return step > dead ? step : dead + 1;
  endfunction

  function automatic int bottom_length(input int step, input int dead);
    int length = effective_step(step, dead);
    return length > hold_ticks + dead + 1 ? length : hold_ticks + dead + 1;
  endfunction

  function automatic int effective_dwell(input int dwell, input int dead);
    int length = dwell > clamp_ticks ? clamp_ticks : dwell;
    return length > dead ? length : dead + 1;
  endfunction

  // Inputs as each rising clock edge sees them

  logic [1:0]  amplitude_at [HISTORY];
  logic [7:0]  step_at [HISTORY];
  logic [3:0]  dead_at [HISTORY];
  logic [15:0] dwell_at [HISTORY];
  logic [1:0]  test_level_at [HISTORY];
  logic        enable_at [HISTORY];
  logic        sleep_at [HISTORY];
  logic        test_at [HISTORY];

  always @(posedge clk) begin
    tick = tick + 1;
    if (tick < HISTORY) begin
      amplitude_at[tick] = amplitude;
      step_at[tick] = step_ticks;
      dead_at[tick] = dead_ticks;
      dwell_at[tick] = dwell_ticks;
      test_level_at[tick] = test_level;
      enable_at[tick] = enable;
      sleep_at[tick] = sleep;
      test_at[tick] = test_mode;
    end
  end

  function automatic int past(input int t);
    return t < 1 ? 1 : (t >= HISTORY ? HISTORY - 1 : t);
  endfunction

  // what the sequencer decides at L0 on the edge of tick t
  function automatic bit starts_cycle(input int t);
    int synced = past(t - SYNC);
    if (!enable_at[synced] || sleep_at[synced]) return 0;
    return test_at[synced] ? test_level_at[past(t)] != 0 : amplitude_at[past(t)] != 0;
  endfunction

  // Edge log

  int edge_tick [MAX_EDGES];
  int edge_signal [MAX_EDGES];
  bit edge_rising [MAX_EDGES];
  int edges = 0;
  int rise_at [8:1];
  int fall_at [8:1];

  initial
    for (int s = 1; s <= 8; s++) begin
      rise_at[s] = -1_000_000;
      fall_at[s] = -1_000_000;
    end

  // Monitor state

  bit checking = 0;
  bit walk_pending = 1;
  int dead_now = 1;
  int step_now = 1;
  int sleep_request = -1_000_000;
  logic [8:1] previous = '0;
  logic [3:1] series = '0;
  bit overlap_reported [3:1];
  bit dis_with_ser_reported = 0;
  bit level_reported = 0;
  bit unknown_reported = 0;
  int hazards_seen = 0;
  int model_level_before = 0;
  real v_out_before = 0.0;

  // current cycle
  bit cycle_active = 0;
  int cycle_level = 0;
  int cycle_top, cycle_step, cycle_dead, cycle_dwell;
  bit cycle_test, cycle_climbing, cycle_went_up;
  int last_assert = 0;

  // previous cycle, for the length of the L0 slot after it
  bit previous_valid = 0;
  int previous_par3, previous_step, previous_dead;

  // finished cycles
  int cycles_done = 0;
  int cycle_start [MAX_CYCLES];
  int cycle_top_of [MAX_CYCLES];
  bit cycle_test_of [MAX_CYCLES];
  int top_slot_of [MAX_CYCLES];
  int top_slot;

  // coverage
  int codes_reached [3:1];
  real top_out [3:1];
  int test_levels_reached [3:1];
  int walks_from [0:3];
  int walks_by_reset = 0, walks_by_enable = 0, walks_by_sleep = 0;
  int walks_by_wake = 0, walks_by_test_exit = 0;
  int startups_after_reset = 0, startups_after_wake = 0;

  function automatic int series_level(input logic [3:1] links);
    case (links)
      3'b000: return 0;
      3'b100: return 1;
      3'b110: return 2;
      3'b111: return 3;
      default: return -1;
    endcase
  endfunction

  // model at the end of a slot, just before the edge that ends it
  task automatic check_model(input int expected, input int slot);
    real error;
    if (model_level_before != expected)
      miss($sformatf("model stack level %0d at the end of a level-%0d slot", model_level_before, expected));
    if (slot * PERIOD >= 1500.0) begin
      error = v_out_before - expected * model.VDD;
      if (error > 0.5 * model.VDD || error < -0.5 * model.VDD)
        miss($sformatf("model OUT %0.3f V at the end of a level-%0d slot", v_out_before, expected));
    end
  endtask

  task automatic start_cycle();
    int drop = fall_at[PAR1 + 2];
    int gap = tick - drop;
    int due;
    bit test;

    if (gap != effective_dead(dead_at[past(drop)]))
      miss($sformatf("SER3 rose %0d ticks after PAR3 fell, dead time %0d", gap, effective_dead(dead_at[past(drop)])));
    if (fall_at[DIS] != drop)
      miss("DIS did not fall with PAR3 before SER3");
    if (!enable_at[past(drop - SYNC)])
      miss("cycle started with enable low");

    test = test_at[past(drop - SYNC)];
    cycle_test = test;
    cycle_top = test ? test_level_at[past(drop)] : amplitude_at[past(drop)];
    cycle_dead = effective_dead(dead_at[past(drop)]);
    cycle_step = effective_step(step_at[past(drop)], cycle_dead);
    cycle_dwell = effective_dwell(dwell_at[past(drop)], cycle_dead);
    if (cycle_top == 0) begin
      miss("cycle started at code 0");
      cycle_top = 3;
    end

    if (previous_valid) begin
      due = previous_par3 + bottom_length(previous_step, previous_dead) - previous_dead;
      if (drop < due)
        miss($sformatf("L0 slot cut short, PAR3 dropped at tick %0d, due %0d", drop, due));
      else if (drop > due && starts_cycle(due))
        miss($sformatf("cycle started late, PAR3 dropped at tick %0d, due %0d", drop, due));
    end else if (drop <= rise_at[DIS])
      miss("L0 slot ended before DIS was on");
    check_model(0, bottom_length(previous_step, previous_dead));

    cycle_active = 1;
    cycle_level = 1;
    cycle_climbing = 1;
    cycle_went_up = 1;
    last_assert = tick;
    if (cycles_done < MAX_CYCLES) cycle_start[cycles_done] = tick;
  endtask

  task automatic cycle_edge(input int link, input bit to_series);
    int expected_link, slot, drop;
    bit expected_series;

    if (!cycle_active) begin
      if (to_series && link == 3 && cycle_level == 0) start_cycle();
      else begin
        miss($sformatf("%s rose outside a cycle", signal_name(to_series ? link : link + 3)));
        if (series == 3'b000) cycle_level = 0;
      end
      return;
    end

    slot = (cycle_test && cycle_level == cycle_top) ? cycle_dwell : cycle_step;
    check_model(cycle_level, slot);

    if (cycle_climbing && cycle_level < cycle_top) begin
      expected_series = 1;
      expected_link = 3 - cycle_level;
    end else begin
      expected_series = 0;
      expected_link = 4 - cycle_level;
    end
    if (link != expected_link || to_series != expected_series) begin
      miss($sformatf("order: %s rose at level %0d of a code-%0d cycle, expected %s",
                     signal_name(to_series ? link : link + 3), cycle_level, cycle_top,
                     signal_name(expected_series ? expected_link : expected_link + 3)));
      cycle_active = 0;
      previous_valid = 0;
      cycle_level = series_level(series) < 0 ? 0 : series_level(series);
      return;
    end

    if (tick - last_assert != slot)
      miss($sformatf("slot at level %0d lasted %0d ticks, expected %0d",
                     cycle_level, tick - last_assert, slot));
    drop = to_series ? fall_at[PAR1 + link - 1] : fall_at[link];
    if (tick - drop != cycle_dead)
      miss($sformatf("%s rose %0d ticks after its opposite phase fell, dead time %0d",
                     signal_name(to_series ? link : link + 3), tick - drop, cycle_dead));

    // leaving the top
    if (!to_series && cycle_level == cycle_top) begin
      top_slot = tick - last_assert;
      if (cycle_test) test_levels_reached[cycle_top]++;
      else begin
        codes_reached[cycle_top]++;
        top_out[cycle_top] = v_out_before;
      end
      if (model_level_before != cycle_top)
        miss($sformatf("code %0d cycle: model reached level %0d", cycle_top, model_level_before));
    end

    cycle_level += to_series ? 1 : -1;
    cycle_went_up = to_series;
    if (!to_series) cycle_climbing = 0;
    last_assert = tick;

    if (cycle_level == 0) begin
      if (cycles_done < MAX_CYCLES) begin
        cycle_top_of[cycles_done] = cycle_top;
        cycle_test_of[cycles_done] = cycle_test;
        top_slot_of[cycles_done] = top_slot;
      end
      cycles_done++;
      cycle_active = 0;
      previous_valid = 1;
      previous_par3 = tick;
      previous_step = cycle_step;
      previous_dead = cycle_dead;
    end
  endtask

  task automatic check_rise(input int s);
    int link;
    if (s <= 6) begin
      link = s <= 3 ? s : s - 3;

      // non-overlap gap from the opposite phase
      if (s <= 3 && tick - fall_at[PAR1 + link - 1] < dead_now)
        miss($sformatf("SER%0d rose %0d ticks after PAR%0d fell, dead time %0d",
                       link, tick - fall_at[PAR1 + link - 1], link, dead_now));
      if (s > 3 && tick - fall_at[link] < dead_now)
        miss($sformatf("PAR%0d rose %0d ticks after SER%0d fell, dead time %0d",
                       link, tick - fall_at[link], link, dead_now));

      // a link changes only while every lower link is parallel
      if (series[link] != (s <= 3))
        for (int lower = 1; lower < link; lower++)
          if (series[lower])
            miss($sformatf("link %0d changed while link %0d was in series", link, lower));
      series[link] = s <= 3;

      if (walk_pending) begin
        if (s <= 3) miss($sformatf("SER%0d rose during a walk-down", link));
      end else
        cycle_edge(link, s <= 3);
    end else if (s == DIS) begin
      if (tick - rise_at[PAR1 + 2] != hold_ticks)
        miss($sformatf("DIS rose %0d ticks after PAR3, hold time %0d", tick - rise_at[PAR1 + 2], hold_ticks));
      if (par != 3'b111 || ser != 3'b000 || series != 3'b000)
        miss("DIS rose with a link not parallel");
    end else begin
      if (!dis || par != 3'b111 || ser != 3'b000)
        miss("PD rose with the ladder not parked");
      if (rise_at[PAR1 + 2] <= sleep_request || tick - rise_at[PAR1 + 2] < hold_ticks)
        miss("PD rose without a PAR3 edge after the sleep request");
    end
  endtask

  // Monitor, sampling the outputs between rising clock edges

  always @(negedge clk) begin : monitor
    logic [8:1] value;
    value = {pd, dis, par, ser};

    if (checking && ($isunknown(value) || $isunknown(level))) begin
      if (!unknown_reported) miss("unknown output");
      unknown_reported = 1;
    end else if (checking) begin
      for (int s = 1; s <= 8; s++)
        if (previous[s] && !value[s]) begin
          fall_at[s] = tick;
          if (edges < MAX_EDGES) begin
            edge_tick[edges] = tick;
            edge_signal[edges] = s;
            edge_rising[edges] = 0;
          end
          edges++;
          if (s == PD && sleep_at[past(tick - SYNC)])
            miss("PD fell while sleep is requested");
        end

      for (int s = 1; s <= 8; s++)
        if (!previous[s] && value[s]) begin
          rise_at[s] = tick;
          if (edges < MAX_EDGES) begin
            edge_tick[edges] = tick;
            edge_signal[edges] = s;
            edge_rising[edges] = 1;
          end
          edges++;
          check_rise(s);
        end

      // held while powered down
      if (previous[PD] && value[PD] && previous[DIS:1] != value[DIS:1])
        miss("phases moved while PD was high");

      for (int link = 1; link <= 3; link++) begin
        if (ser[link] && par[link] && !overlap_reported[link])
          miss($sformatf("SER%0d and PAR%0d high together", link, link));
        overlap_reported[link] = ser[link] && par[link];
      end

      if (dis && ser != 3'b000 && !dis_with_ser_reported)
        miss("DIS high with a SER high");
      dis_with_ser_reported = dis && ser != 3'b000;

      if (!walk_pending && int'(level) != series_level(series) && !level_reported)
        miss($sformatf("level output %0d, phases command %0d", level, series_level(series)));
      level_reported = !walk_pending && int'(level) != series_level(series);

      while (hazards_seen < model.hazards) begin
        hazards_seen++;
        miss($sformatf("model hazard %0d", hazards_seen));
      end
    end

    previous = value;
    model_level_before = model.level;
    v_out_before = model.v_out;
  end

  // Scenario helpers

  task automatic next_tick();
    @(negedge clk);
    #1;
  endtask

  task automatic run_ticks(input int count);
    repeat (count) next_tick();
  endtask

  task automatic run_us(input real us);
    run_ticks(int'($ceil(us * 1000.0 / PERIOD)));
  endtask

  // waits for the edge that brings a cycle to `target`
  task automatic wait_level(input int target, input bit going_up);
    int limit = tick + 4 * 6 * 256 + 4 * clamp_ticks;
    forever begin
      next_tick();
      if (cycle_active && last_assert == tick && cycle_level == target && cycle_went_up == going_up)
        return;
      if (tick > limit) begin
        miss($sformatf("no cycle reached level %0d (climbing %0d)", target, going_up));
        return;
      end
    end
  endtask

  task automatic wait_cycles(input int count);
    int goal = cycles_done + count;
    int limit = tick + (count + 2) * (6 * 256 + 2 * clamp_ticks + start_ticks);
    while (cycles_done < goal) begin
      next_tick();
      if (tick > limit) begin
        miss($sformatf("%0d cycles did not finish", count));
        return;
      end
    end
  endtask

  task automatic forget_cycle();
    cycle_active = 0;
    previous_valid = 0;
    cycle_level = 0;
  endtask

  // The walk-down after a mode change sampled on the rising edge `trigger`: every
  // SER and DIS off, PAR1, PAR2 and PAR3 one step apart, DIS a hold time later.
  task automatic check_walk(input string cause, input int trigger, input bit to_sleep, input bit wake);
    int start = trigger + SYNC;
    int step = effective_step(step_now, dead_now);
    int first_edge = edges;
    int finish, from, expected_count, found;
    int expected_tick [5];
    int expected_signal [5];

    expected_tick[0] = start + dead_now;
    expected_tick[1] = start + dead_now + step;
    expected_tick[2] = start + dead_now + 2 * step;
    expected_tick[3] = expected_tick[2] + hold_ticks;
    expected_tick[4] = expected_tick[3];
    expected_signal[0] = PAR1;
    expected_signal[1] = PAR1 + 1;
    expected_signal[2] = PAR1 + 2;
    expected_signal[3] = DIS;
    expected_signal[4] = PD;
    expected_count = to_sleep ? 5 : 4;
    finish = expected_tick[3];

    from = -1;
    while (tick < finish) begin
      next_tick();
      if (tick == start - 1) from = series_level(series);
    end
    if (from < 0) from = series_level(series);

    found = 0;
    for (int e = first_edge; e < edges && e < MAX_EDGES; e++) begin
      if (edge_rising[e]) begin
        if (found >= expected_count)
          miss($sformatf("%s walk-down: extra %s rise at tick %0d", cause, signal_name(edge_signal[e]), edge_tick[e]));
        else begin
          if (edge_signal[e] != expected_signal[found] || edge_tick[e] != expected_tick[found])
            miss($sformatf("%s walk-down: %s rose at tick %0d, expected %s at tick %0d", cause,
                           signal_name(edge_signal[e]), edge_tick[e],
                           signal_name(expected_signal[found]), expected_tick[found]));
          found++;
        end
      end else begin
        // SER, DIS and PD drop as the walk starts, each PAR a gap before its own edge
        if (edge_signal[e] >= PAR1 && edge_signal[e] < DIS) begin
          if (edge_tick[e] != start + (edge_signal[e] - PAR1) * step)
            miss($sformatf("%s walk-down: %s fell at tick %0d", cause, signal_name(edge_signal[e]), edge_tick[e]));
        end else if (edge_tick[e] != start || (edge_signal[e] == PD && !wake))
          miss($sformatf("%s walk-down: %s fell at tick %0d, walk started at %0d", cause,
                         signal_name(edge_signal[e]), edge_tick[e], start));
      end
    end
    if (found < expected_count)
      miss($sformatf("%s walk-down: %0d of %0d edges seen, next expected %s at tick %0d", cause, found,
                     expected_count, signal_name(expected_signal[found]), expected_tick[found]));
    if (wake && fall_at[PD] != start)
      miss($sformatf("wake: PD fell at tick %0d, walk started at %0d", fall_at[PD], start));
    if (ser != 3'b000 || par != 3'b111 || !dis || pd != to_sleep)
      miss($sformatf("%s walk-down ended with SER %b PAR %b DIS %b PD %b", cause, ser, par, dis, pd));

    if (from >= 0) walks_from[from]++;
    if (cause == "reset") walks_by_reset++;
    else if (cause == "enable low") walks_by_enable++;
    else if (cause == "sleep") walks_by_sleep++;
    else if (cause == "wake") walks_by_wake++;
    else walks_by_test_exit++;

    forget_cycle();
    previous_valid = 1;
    previous_par3 = expected_tick[2];
    previous_step = step_now;
    previous_dead = dead_now;
    walk_pending = 0;
  endtask

  // After reset and wake, DIS stays on with every link parallel for the start-up
  // interval, and only then may SER3 rise.
  task automatic check_startup(input string cause, input bit expect_run);
    int on = rise_at[DIS];
    int first_edge = edges;
    int drop;

    previous_valid = 0;
    if (expect_run) begin
      while (rise_at[SER1 + 2] <= on && tick < on + start_ticks + 4 * 256) next_tick();
      if (rise_at[SER1 + 2] <= on) begin
        miss($sformatf("%s: no SER3 after the start-up interval", cause));
        return;
      end
      drop = fall_at[PAR1 + 2];
      if ((drop - on) * PERIOD < 10000.0 - 1.0e-3 || drop - on != start_ticks)
        miss($sformatf("%s: DIS held %0.3f us before the first cycle, start-up interval %0d ticks",
                       cause, (drop - on) * PERIOD / 1000.0, start_ticks));
      $display("%s: DIS on with every link parallel for %0.3f us, first SER3 %0.3f us after DIS",
               cause, (drop - on) * PERIOD / 1000.0, (rise_at[SER1 + 2] - on) * PERIOD / 1000.0);
    end else begin
      run_ticks(start_ticks + 6 * effective_step(step_now, dead_now));
      drop = tick;
    end
    for (int e = first_edge; e < edges && e < MAX_EDGES; e++)
      if (edge_tick[e] < drop)
        miss($sformatf("%s: %s moved during the start-up interval", cause, signal_name(edge_signal[e])));
    if (cause == "reset") startups_after_reset++;
    else startups_after_wake++;
  endtask

  // Mode changes, each sampled on the next rising edge

  task automatic set_enable(input bit value, input string note);
    int trigger;
    next_tick();
    if (!value) walk_pending = 1;
    enable = value;
    trigger = tick + 1;
    if (!value) begin
      $display("enable low %s", note);
      check_walk("enable low", trigger, 0, 0);
    end
  endtask

  task automatic set_sleep(input bit value, input bit expect_run);
    int trigger;
    next_tick();
    walk_pending = 1;
    sleep = value;
    trigger = tick + 1;
    if (value) begin
      sleep_request = trigger;
      check_walk("sleep", trigger, 1, 0);
    end else begin
      check_walk("wake", trigger, 0, 1);
      check_startup("wake", expect_run);
    end
  endtask

  task automatic exit_test_mode();
    int trigger;
    next_tick();
    walk_pending = 1;
    test_mode = 0;
    trigger = tick + 1;
    check_walk("test-mode exit", trigger, 0, 0);
  endtask

  task automatic pulse_reset(input bit enable_after);
    int trigger;
    next_tick();
    walk_pending = 1;
    forget_cycle();
    rst_n = 0;
    enable = enable_after;
    #1;
    if (ser !== 3'b000 || par !== 3'b000 || dis !== 1'b0 || pd !== 1'b0 || level !== 2'd0)
      miss("outputs not cleared as reset is asserted");
    run_ticks(3);
    rst_n = 1;
    trigger = tick + 1;
    check_walk("reset", trigger, 0, 0);
    check_startup("reset", enable_after);
  endtask

  // settings are changed only while the ladder is parked
  task automatic set_timing(input int step, input int dead);
    if (enable || walk_pending) miss("timing changed outside park");
    step_ticks = step;
    dead_ticks = dead;
    step_now = step;
    dead_now = effective_dead(dead);
  endtask

  task automatic expect_tops(input int first, input int count, input int top, input bit test);
    for (int c = first; c < first + count && c < MAX_CYCLES; c++)
      if (cycle_top_of[c] != top || cycle_test_of[c] != test)
        miss($sformatf("cycle %0d reached level %0d (test mode %0d), expected %0d (test mode %0d)",
                       c, cycle_top_of[c], cycle_test_of[c], top, test));
  endtask

  task automatic expect_parked(input real us);
    int first_edge;
    run_ticks(hold_ticks + 1);
    first_edge = edges;
    run_us(us);
    if (edges != first_edge || ser != 3'b000 || par != 3'b111 || !dis)
      miss($sformatf("not parked: %0d edges, SER %b PAR %b DIS %b", edges - first_edge, ser, par, dis));
  endtask

  // Scenarios

  int mark, period_ticks;

  initial begin
    step_ticks = base_step;
    step_now = base_step;
    $display("sequencer_tb at %0.3f MHz: step %0d ticks, hold %0d, start-up %0d, dwell clamp %0d",
             CLOCK_HZ / 1.0e6, base_step, hold_ticks, start_ticks, clamp_ticks);

    // reset from power-up, code 3
    run_ticks(3);
    checking = 1;
    if (ser !== 3'b000 || par !== 3'b000 || dis !== 1'b0 || pd !== 1'b0)
      miss("outputs not cleared in reset");
    rst_n = 1;
    check_walk("reset", tick + 1, 0, 0);
    check_startup("reset", 1);

    mark = cycles_done;
    wait_cycles(3);
    expect_tops(mark, 3, 3, 0);
    period_ticks = cycle_start[mark + 2] - cycle_start[mark + 1];
    if (period_ticks != 6 * effective_step(base_step, 1) && effective_step(base_step, 1) >= hold_ticks + 2)
      miss($sformatf("code-3 period %0d ticks, expected %0d", period_ticks, 6 * base_step));
    $display("code 3: period %0.3f us, %0.3f kHz", period_ticks * PERIOD / 1000.0,
             1.0e6 / (period_ticks * PERIOD));

    // code changes in mid-cycle take effect at the next L0
    wait_level(2, 1);
    amplitude = 2'd1;
    mark = cycles_done;
    wait_cycles(3);
    expect_tops(mark, 1, 3, 0);
    expect_tops(mark + 1, 2, 1, 0);
    wait_level(1, 1);
    amplitude = 2'd2;
    mark = cycles_done;
    wait_cycles(3);
    expect_tops(mark, 1, 1, 0);
    expect_tops(mark + 1, 2, 2, 0);
    wait_level(2, 1);
    amplitude = 2'd3;
    mark = cycles_done;
    wait_cycles(2);
    expect_tops(mark, 1, 2, 0);
    expect_tops(mark + 1, 1, 3, 0);

    // walk-down from each level, then from L0 with DIS on
    wait_level(3, 1);
    run_ticks(2);
    set_enable(0, "at L3");
    expect_parked(30.0);
    set_enable(1, "");
    wait_level(2, 1);
    run_ticks(2);
    set_enable(0, "at L2");
    set_enable(1, "");
    wait_level(1, 0);
    run_ticks(2);
    set_enable(0, "at L1 descending");
    set_enable(1, "");
    wait_cycles(1);
    run_ticks(hold_ticks + 2);
    set_enable(0, "at L0 with DIS on");

    // amplitude 0 parks at L0
    set_enable(1, "");
    wait_level(1, 1);
    amplitude = 2'd0;
    wait_cycles(1);
    expect_parked(60.0);
    amplitude = 2'd2;
    mark = cycles_done;
    wait_cycles(2);
    expect_tops(mark, 2, 2, 0);

    // short step slots with a dead time of 0, taken as 1
    amplitude = 2'd3;
    wait_level(2, 1);
    set_enable(0, "at L2");
    set_timing(3, 0);
    set_enable(1, "");
    mark = cycles_done;
    wait_cycles(4);
    expect_tops(mark, 4, 3, 0);

    // a long dead time, and enable low inside the gap before SER2
    wait_cycles(1);
    set_enable(0, "at L0");
    set_timing(20, 6);
    set_enable(1, "");
    wait_cycles(2);
    mark = tick;
    while (!(fall_at[PAR1 + 1] == tick && cycle_active && cycle_climbing) && tick < mark + 4 * 6 * 20)
      next_tick();
    set_enable(0, "in the dead gap before SER2");
    set_timing(base_step, 1);
    set_enable(1, "");

    // sleep from L2, wake into the staircase
    wait_level(2, 0);
    run_ticks(3);
    set_sleep(1, 0);
    run_us(40.0);
    if (!pd) miss("PD not held in sleep");
    set_sleep(0, 1);
    mark = cycles_done;
    wait_cycles(2);
    expect_tops(mark, 2, 3, 0);

    // sleep and wake while parked
    set_enable(0, "at L0 before sleep");
    set_sleep(1, 0);
    run_us(20.0);
    set_sleep(0, 0);
    expect_parked(20.0);
    set_enable(1, "");
    wait_cycles(1);

    // test mode, entered mid-cycle, starting at the next L0
    dwell_ticks = clamp_ticks / 2;
    test_level = 2'd2;
    wait_level(3, 1);
    test_mode = 1;
    mark = cycles_done;
    wait_cycles(2);
    expect_tops(mark, 1, 3, 0);
    expect_tops(mark + 1, 1, 2, 1);
    if (top_slot_of[mark + 1] != clamp_ticks / 2)
      miss($sformatf("dwell %0d ticks, expected %0d", top_slot_of[mark + 1], clamp_ticks / 2));
    $display("test mode: level 2 held %0.3f us for a dwell of %0d ticks",
             top_slot_of[mark + 1] * PERIOD / 1000.0, clamp_ticks / 2);

    // test level and dwell changed during the dwell take effect at the next L0
    wait_level(2, 1);
    test_level = 2'd3;
    dwell_ticks = 16'd4 * clamp_ticks;
    mark = cycles_done;
    wait_cycles(3);
    expect_tops(mark, 1, 2, 1);
    expect_tops(mark + 1, 2, 3, 1);
    if (top_slot_of[mark] != clamp_ticks / 2)
      miss($sformatf("dwell %0d ticks after a change mid-cycle, expected %0d", top_slot_of[mark], clamp_ticks / 2));
    if (top_slot_of[mark + 1] != clamp_ticks || top_slot_of[mark + 1] * PERIOD > 20000.0 + 1.0e-3
        || top_slot_of[mark + 1] * PERIOD <= 20000.0 - PERIOD)
      miss($sformatf("clamped dwell %0.3f us, %0d ticks", top_slot_of[mark + 1] * PERIOD / 1000.0,
                     top_slot_of[mark + 1]));
    $display("test mode: dwell of %0d ticks clamped to %0.3f us at level 3", 4 * clamp_ticks,
             top_slot_of[mark + 1] * PERIOD / 1000.0);

    test_level = 2'd1;
    dwell_ticks = 16'd2 * base_step;
    mark = cycles_done;
    wait_cycles(3);
    expect_tops(mark + 1, 2, 1, 1);

    // test-mode exit during the L3 dwell
    test_level = 2'd3;
    wait_level(3, 1);
    run_ticks(5);
    exit_test_mode();
    mark = cycles_done;
    wait_cycles(2);
    expect_tops(mark, 2, 3, 0);

    // reset during the L3 hold of test mode, then exit from L1 of a test cycle
    dwell_ticks = clamp_ticks;
    test_mode = 1;
    wait_cycles(1);
    wait_level(3, 1);
    run_ticks(clamp_ticks / 2);
    pulse_reset(1);
    if (!cycle_test) miss("test mode did not resume after reset");
    test_level = 2'd1;
    wait_cycles(1);
    wait_level(1, 1);
    run_ticks(3);
    exit_test_mode();
    wait_cycles(2);

    // enable low during a test cycle
    test_level = 2'd2;
    test_mode = 1;
    wait_cycles(1);
    wait_level(2, 1);
    run_ticks(4);
    set_enable(0, "at L2 in test mode");
    test_mode = 0;
    set_enable(1, "");
    wait_cycles(1);

    // reset at L3 of a normal cycle, enable low through reset
    wait_level(3, 1);
    run_ticks(2);
    pulse_reset(0);
    expect_parked(30.0);
    set_enable(1, "");
    wait_cycles(2);

    // coverage
    for (int k = 1; k <= 3; k++) begin
      if (codes_reached[k] == 0) miss($sformatf("no cycle of code %0d reached its top", k));
      if (test_levels_reached[k] == 0) miss($sformatf("test level %0d never held", k));
      if (walks_from[k] == 0) miss($sformatf("no walk-down from level %0d", k));
    end
    if (walks_from[0] == 0) miss("no walk-down from L0");
    if (walks_by_reset < 2 || walks_by_enable == 0 || walks_by_sleep < 2 || walks_by_wake < 2
        || walks_by_test_exit < 2)
      miss("a mode change was not exercised");
    if (startups_after_reset < 2 || startups_after_wake < 2) miss("a start-up was not exercised");
    if (model.hazards != 0) miss($sformatf("model counted %0d hazards", model.hazards));

    $display("%0d cycles; codes reached %0d %0d %0d, test levels held %0d %0d %0d",
             cycles_done, codes_reached[1], codes_reached[2], codes_reached[3],
             test_levels_reached[1], test_levels_reached[2], test_levels_reached[3]);
    $display("model OUT at the end of the top slot: code 1 %0.3f V, code 2 %0.3f V, code 3 %0.3f V",
             top_out[1], top_out[2], top_out[3]);
    $display("walk-downs from L0 %0d, L1 %0d, L2 %0d, L3 %0d; by reset %0d, enable %0d, sleep %0d, wake %0d, test exit %0d",
             walks_from[0], walks_from[1], walks_from[2], walks_from[3], walks_by_reset,
             walks_by_enable, walks_by_sleep, walks_by_wake, walks_by_test_exit);
    $display("model hazards %0d, %0d edges, %0.1f us simulated", model.hazards, edges, $realtime / 1000.0);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung scenario is a failure; a whole run simulates about 1.3 ms
  initial begin
    #(5.0e6);
    miss("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
