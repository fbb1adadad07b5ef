// Sequencer of the crest-ladder driver. It steps the three links through the staircase of
// the amplitude code one step slot at a time, and before each phase rises it drops the
// opposite phase of that link and waits out the dead gap. Reset, enable low, sleep, wake
// and test-mode exit all run one ordered walk-down (PAR1, PAR2 and PAR3 one step apart,
// DIS a hold time after PAR3), which is safe from any analog state once the bias line has
// settled. Test mode climbs to a chosen level, holds it for a clamped dwell and comes
// back down, and sleep parks the ladder with the bias mirror powered down.
module crest_ladder_seq #(
  parameter int CLOCK_HZ = 12_000_000
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        sleep,
  input  logic [1:0]  amplitude,
  input  logic [7:0]  step_ticks,
  input  logic [3:0]  dead_ticks,
  input  logic        test_mode,
  input  logic [1:0]  test_level,
  input  logic [15:0] dwell_ticks,
  output logic [3:1]  ser,
  output logic [3:1]  par,
  output logic        dis,
  output logic        pd,
  output logic [1:0]  level
);

  // hold time and start-up interval round up, the dwell clamp rounds down
  localparam int HOLD_TICKS = (CLOCK_HZ + 999_999) / 1_000_000;
  localparam int START_TICKS = (CLOCK_HZ + 99_999) / 100_000;
  localparam int DWELL_MAX_TICKS = CLOCK_HZ / 50_000;

  localparam int LONGEST_WAIT = HOLD_TICKS + START_TICKS + DWELL_MAX_TICKS + 256 + 16;
  localparam int COUNT_BITS = $clog2(LONGEST_WAIT + 1);

  typedef enum logic [2:0] {
    START,       // first tick after reset
    GAP,         // opposite phase dropped, waiting to raise the next one
    SLOT,        // phase raised, waiting for the end of its step slot
    BOTTOM,      // PAR3 raised: hold, DIS, start-up interval, park or next cycle
    ASLEEP
  } state_t;

  // reset and input synchronizers
  logic [1:0] reset_pipe;
  logic       reset_n;
  logic [1:0] enable_pipe, sleep_pipe, test_pipe;
  logic       enable_sync, sleep_sync, test_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_pipe <= '0;
      enable_pipe <= '0;
      sleep_pipe <= '0;
      test_pipe <= '0;
    end else begin
      reset_pipe <= {reset_pipe[0], 1'b1};
      enable_pipe <= {enable_pipe[0], enable};
      sleep_pipe <= {sleep_pipe[0], sleep};
      test_pipe <= {test_pipe[0], test_mode};
    end

  assign reset_n = reset_pipe[1];
  assign enable_sync = enable_pipe[1];
  assign sleep_sync = sleep_pipe[1];
  assign test_sync = test_pipe[1];

  // state
  state_t               state, state_next;
  logic [COUNT_BITS-1:0] elapsed, elapsed_next;
  logic [1:0]           edge_link, edge_link_next;
  logic                 edge_series, edge_series_next;
  logic                 walking, walking_next;
  logic                 starting, starting_next;
  logic                 running, running_next;
  logic                 testing, testing_next;
  logic                 climbing, climbing_next;
  logic [1:0]           top, top_next;
  logic [7:0]           step_setting, step_setting_next;
  logic [3:0]           dead_setting, dead_setting_next;
  logic [15:0]          dwell_setting, dwell_setting_next;
  logic [3:1]           ser_next, par_next;
  logic                 dis_next, pd_next;
  logic [1:0]           level_next;

  // slot lengths from the settings taken at L0
  logic [8:0]  step_length, bottom_length;
  logic [15:0] dwell_length, slot_length;

  always_comb begin
    step_length = (step_setting > 8'(dead_setting)) ? {1'b0, step_setting} : 9'(dead_setting) + 9'd1;

    // a short step is stretched at L0 so that DIS still rises for a tick
    bottom_length = step_length;
    if (9'(HOLD_TICKS) + 9'(dead_setting) + 9'd1 > step_length)
      bottom_length = 9'(HOLD_TICKS) + 9'(dead_setting) + 9'd1;

    dwell_length = dwell_setting;
    if (32'(dwell_setting) > DWELL_MAX_TICKS)
      dwell_length = 16'(DWELL_MAX_TICKS);
    if (dwell_length <= 16'(dead_setting))
      dwell_length = 16'(dead_setting) + 16'd1;

    slot_length = (testing && level == top) ? dwell_length : 16'(step_length);
  end

  logic exit_request, walk_start, take_settings, bottom_due;
  logic [1:0] link;

  always_comb begin
    state_next = state;
    elapsed_next = elapsed + 1'b1;
    edge_link_next = edge_link;
    edge_series_next = edge_series;
    walking_next = walking;
    starting_next = starting;
    running_next = running;
    testing_next = testing;
    climbing_next = climbing;
    top_next = top;
    step_setting_next = step_setting;
    dead_setting_next = dead_setting;
    dwell_setting_next = dwell_setting;
    ser_next = ser;
    par_next = par;
    dis_next = dis;
    pd_next = pd;
    level_next = level;
    link = edge_link;

    exit_request = sleep_sync || (running && !enable_sync) || (testing && !test_sync);
    bottom_due = starting ? 32'(elapsed) >= HOLD_TICKS + START_TICKS - 1
                          : 32'(elapsed) + 32'(dead_setting) + 1 >= 32'(bottom_length);

    walk_start = 1'b0;
    take_settings = 1'b0;
    case (state)
      START: begin
        walk_start = 1'b1;
        take_settings = 1'b1;
      end
      ASLEEP: begin
        elapsed_next = elapsed;
        take_settings = 1'b1;
        if (!sleep_sync) begin
          walk_start = 1'b1;
          pd_next = 1'b0;
          starting_next = 1'b1;
        end
      end
      default:
        if (!walking && exit_request) walk_start = 1'b1;
    endcase

    if (walk_start) begin
      // every SER and DIS off, PAR1 off for the gap before its own edge
      ser_next = '0;
      dis_next = 1'b0;
      par_next[1] = 1'b0;
      edge_link_next = 2'd1;
      edge_series_next = 1'b0;
      walking_next = 1'b1;
      running_next = 1'b0;
      testing_next = 1'b0;
      climbing_next = 1'b0;
      elapsed_next = '0;
      state_next = GAP;
    end else begin
      case (state)
        GAP:
          if (32'(elapsed) + 1 >= 32'(dead_setting)) begin
            if (edge_series) begin
              ser_next[edge_link] = 1'b1;
              level_next = 2'd3 - edge_link + 2'd1;
            end else begin
              par_next[edge_link] = 1'b1;
              if (level > 2'd3 - edge_link) level_next = 2'd3 - edge_link;
            end
            elapsed_next = '0;
            if (!edge_series && edge_link == 2'd3) state_next = BOTTOM;
            else state_next = SLOT;
          end

        SLOT:
          if (32'(elapsed) + 32'(dead_setting) + 1 >= 32'(slot_length)) begin
            if (walking) begin
              link = edge_link + 2'd1;
              par_next[link] = 1'b0;
              edge_series_next = 1'b0;
            end else if (climbing && level < top) begin
              link = 2'd3 - level;
              par_next[link] = 1'b0;
              edge_series_next = 1'b1;
            end else begin
              link = 2'd3 - level + 2'd1;
              ser_next[link] = 1'b0;
              edge_series_next = 1'b0;
              climbing_next = 1'b0;
            end
            edge_link_next = link;
            elapsed_next = '0;
            state_next = GAP;
          end

        BOTTOM: begin
          // the walk's sleep request is served once DIS is on
          if (32'(elapsed) + 1 == HOLD_TICKS) begin
            dis_next = 1'b1;
            walking_next = 1'b0;
            if (walking && sleep_sync) begin
              pd_next = 1'b1;
              state_next = ASLEEP;
            end
          end

          if (!walking && bottom_due) begin
            take_settings = 1'b1;
            starting_next = 1'b0;
            elapsed_next = elapsed;
            if (enable_sync && (test_sync ? test_level != 2'd0 : amplitude != 2'd0)) begin
              top_next = test_sync ? test_level : amplitude;
              testing_next = test_sync;
              running_next = 1'b1;
              climbing_next = 1'b1;
              par_next[3] = 1'b0;
              dis_next = 1'b0;
              edge_link_next = 2'd3;
              edge_series_next = 1'b1;
              elapsed_next = '0;
              state_next = GAP;
            end else begin
              running_next = 1'b0;
              testing_next = 1'b0;
            end
          end
        end

        default: ;
      endcase
    end

    // settings taken at L0; a dead time of 0 is taken as 1
    if (take_settings) begin
      step_setting_next = step_ticks;
      dead_setting_next = (dead_ticks == 4'd0) ? 4'd1 : dead_ticks;
      dwell_setting_next = dwell_ticks;
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= START;
      elapsed <= '0;
      edge_link <= 2'd1;
      edge_series <= 1'b0;
      walking <= 1'b1;
      starting <= 1'b1;
      running <= 1'b0;
      testing <= 1'b0;
      climbing <= 1'b0;
      top <= 2'd0;
      step_setting <= 8'd1;
      dead_setting <= 4'd1;
      dwell_setting <= 16'd1;
      ser <= '0;
      par <= '0;
      dis <= 1'b0;
      pd <= 1'b0;
      level <= 2'd0;
    end else begin
      state <= state_next;
      elapsed <= elapsed_next;
      edge_link <= edge_link_next;
      edge_series <= edge_series_next;
      walking <= walking_next;
      starting <= starting_next;
      running <= running_next;
      testing <= testing_next;
      climbing <= climbing_next;
      top <= top_next;
      step_setting <= step_setting_next;
      dead_setting <= dead_setting_next;
      dwell_setting <= dwell_setting_next;
      ser <= ser_next;
      par <= par_next;
      dis <= dis_next;
      pd <= pd_next;
      level <= level_next;
    end

endmodule
