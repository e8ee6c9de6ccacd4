// the targets are set once from the tt design, never per corner
module tune_logic #(
  parameter int K_LOW = 160,          // periods a threshold: about 1000 counts, two counts 0.2%
  parameter int K_HIGH = 224,         // the high range's master runs faster; a multiple of 8 for the short count
  parameter int N_LOW = 1033,         // K_LOW * (T2 - T1) * f_clk at the code where the filter meets 2 MHz, loop_targets bench at tt
  parameter int N_HIGH = 1064,        // the same at 10 MHz
  parameter int TRIM_STEP_LOW = 5,    // 0.5% of f_c in counts at tt: 4.6
  parameter int TRIM_STEP_HIGH = 3,   // the same: 3.5
  parameter int SHORT_SHIFT = 3,      // the upper bits of the search on an eighth of the count
  parameter int HYST = 3,             // above the two counts of a difference's resolution
  parameter int HOLD_LOW = 31,        // 3% of N: above the largest half step at the codes in use, 1.8%, with the hysteresis
  parameter int HOLD_HIGH = 32,       // 3% of N
  parameter int START_CYCLES = 320,   // 20 us for the master and the tune lines to settle after the enable
  parameter int SETTLE_CYCLES = 96,   // 6 us for the tune lines after a code step
  parameter int SKIP_PERIODS = 2,     // periods dropped after each threshold change
  parameter int TIMEOUT_CYCLES = 4096 // a period longer than 256 us is a dead master
) (
  input  logic clk, rst_n, auto_mode, range_high, osc,
  input  logic [5:0] code_pins,
  input  logic [3:0] trim,
  output logic [5:0] code,
  output logic master_en, beta_sel, locked
);

  // K_LOW and K_HIGH are meant to be multiples of 2**SHORT_SHIFT, so a short count scales exactly
  localparam int WAIT_MAX = START_CYCLES > TIMEOUT_CYCLES ? START_CYCLES :
                            SETTLE_CYCLES > TIMEOUT_CYCLES ? SETTLE_CYCLES : TIMEOUT_CYCLES;
  localparam int K_MAX = K_HIGH > K_LOW ? K_HIGH : K_LOW;
  localparam int PERIOD_MAX = K_MAX > SKIP_PERIODS ? K_MAX : SKIP_PERIODS;
  localparam int TIMER_BITS = $clog2(WAIT_MAX + 1);
  localparam int PERIOD_BITS = $clog2(PERIOD_MAX + 1);
  localparam int K_LOW_SHORT = (K_LOW >> SHORT_SHIFT) > 0 ? K_LOW >> SHORT_SHIFT : 1;
  localparam int K_HIGH_SHORT = (K_HIGH >> SHORT_SHIFT) > 0 ? K_HIGH >> SHORT_SHIFT : 1;
  // signed width for differences and errors: a scaled 16-bit count, or the target, with room to spare
  localparam int N_MAX = (N_HIGH > N_LOW ? N_HIGH : N_LOW)
                         + 8 * (TRIM_STEP_HIGH > TRIM_STEP_LOW ? TRIM_STEP_HIGH : TRIM_STEP_LOW);
  localparam int W = $clog2(N_MAX + 1) > 16 + SHORT_SHIFT ? $clog2(N_MAX + 1) + 2 : 18 + SHORT_SHIFT;

  typedef enum logic [2:0] {IDLE, START, SETTLE, SKIP, COUNT, DECIDE} state_t;
  typedef enum logic [2:0] {FIRST, SEARCH, WARM, WALK, TRACK, VISIT} job_t;

  state_t state;
  job_t job, next_job;
  logic [5:0] code_reg, base, next_base, measure;
  logic [2:0] bit_index, next_bit;
  logic short_count, measure_short, beta, warm, up, next_up, range_run, locked_reg;
  logic finish, relock, walk, failed, rise;
  logic [TIMER_BITS-1:0] timer;
  logic [PERIOD_BITS-1:0] periods, period_goal;
  logic [15:0] cycles, count_low, count_high;
  logic signed [W-1:0] target, difference, error, kept, next_kept, reference, next_reference;
  logic [W-1:0] hold;

  function automatic logic [W-1:0] magnitude(logic signed [W-1:0] value);
    return value < 0 ? -value : value;
  endfunction

  // reset: asserted at once, released on the clock
  logic [1:0] reset_sync;
  logic rst_q_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign rst_q_n = reset_sync[1];

  // synchronisers
  logic [2:0] osc_sync;
  logic [1:0] auto_sync, range_sync;
  logic [5:0] pins_meta, pins_sync;
  logic [3:0] trim_meta, trim_sync;

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      osc_sync <= '0;
      auto_sync <= '0;
      range_sync <= '0;
      pins_meta <= '0;
      pins_sync <= '0;
      trim_meta <= '0;
      trim_sync <= '0;
    end else begin
      osc_sync <= {osc_sync[1:0], osc};
      auto_sync <= {auto_sync[0], auto_mode};
      range_sync <= {range_sync[0], range_high};
      pins_meta <= code_pins;
      pins_sync <= pins_meta;
      trim_meta <= trim;
      trim_sync <= trim_meta;
    end

  assign rise = osc_sync[1] & ~osc_sync[2];

  // count and target; a short count's difference is scaled up before the comparison
  always_comb begin
    period_goal = range_run ? PERIOD_BITS'(short_count ? K_HIGH_SHORT : K_HIGH)
                            : PERIOD_BITS'(short_count ? K_LOW_SHORT : K_LOW);
    target = W'(range_run ? N_HIGH - (int'(trim_sync) - 8) * TRIM_STEP_HIGH
                          : N_LOW - (int'(trim_sync) - 8) * TRIM_STEP_LOW);
    hold = W'(range_run ? HOLD_HIGH : HOLD_LOW);
    difference = W'(int'(count_high) - int'(count_low));
    error = (short_count ? difference <<< SHORT_SHIFT : difference) - target;
  end

  // a dead master or a saturated count ends the measurement
  assign failed = ((state == SKIP || state == COUNT) && !rise && timer == TIMER_BITS'(TIMEOUT_CYCLES - 1))
                  || (state == COUNT && cycles == '1);

  // decisions, taken in DECIDE; error >= 0 means Gm is still too low at the measured code
  always_comb begin
    next_job = job;
    next_base = base;
    next_bit = bit_index;
    next_kept = kept;
    next_reference = reference;
    next_up = up;
    finish = 1'b0;
    relock = 1'b0;
    walk = 1'b0;
    measure = base;
    measure_short = 1'b0;

    case (job)
      FIRST:
        if (warm) begin
          next_job = WARM;
          measure = code_reg;
        end else begin
          next_job = SEARCH;
          next_base = '0;
          next_bit = 3'd5;
          measure = 6'd32;
          measure_short = 1'b1;
        end

      // bits 5 to 1 on short counts; bit 0's code is measured on the full count and walked from
      SEARCH:
        if (bit_index != 0) begin
          next_base = error >= 0 ? code_reg : base;
          next_bit = bit_index - 3'd1;
          measure = next_base | (6'd1 << next_bit);
          measure_short = next_bit != 0;
        end else
          walk = 1'b1;

      WARM:
        walk = 1'b1;

      // move while the neighbour is nearer; equal errors go to the lower code
      WALK:
        if (up ? magnitude(error) < magnitude(kept) : magnitude(error) <= magnitude(kept)) begin
          next_base = code_reg;
          next_kept = error;
          if (up && error > 0 && code_reg != 6'd63)
            measure = code_reg + 6'd1;
          else if (!up && error < 0 && code_reg != 6'd0)
            measure = code_reg - 6'd1;
          else
            finish = 1'b1;
        end else
          finish = 1'b1;

      // a neighbour is visited only once the count has moved towards it by more than HYST
      // since the last decision, so a code that straddles the target stays put
      TRACK: begin
        next_kept = error;
        relock = 1'b1;
        if (error > HYST && error - reference > HYST && base != 6'd63) begin
          next_job = VISIT;
          next_up = 1'b1;
          measure = base + 6'd1;
        end else if (error < -HYST && reference - error > HYST && base != 6'd0) begin
          next_job = VISIT;
          next_up = 1'b0;
          measure = base - 6'd1;
        end
      end

      // move only to a neighbour nearer by more than HYST; past the target, a move
      // back needs the count to move by more than HYST again
      VISIT: begin
        next_job = TRACK;
        if (magnitude(error) + HYST < magnitude(kept)) begin
          next_base = code_reg;
          next_kept = error;
          // short of the target still: the next code may be visited at once
          next_reference = (up ? error > 0 : error < 0) ? '0 : error;
          relock = 1'b1;
        end else
          next_reference = kept;
        measure = next_base;
      end

      default: next_job = FIRST;
    endcase

    // first step of a walk: towards the target, from the code just measured
    if (walk) begin
      next_base = code_reg;
      next_kept = error;
      next_up = error > 0;
      if (error > 0 && code_reg != 6'd63) begin
        next_job = WALK;
        measure = code_reg + 6'd1;
      end else if (error < 0 && code_reg != 6'd0) begin
        next_job = WALK;
        measure = code_reg - 6'd1;
      end else
        finish = 1'b1;
    end

    if (finish) begin
      next_job = TRACK;
      next_reference = next_kept;
      measure = next_base;
      measure_short = 1'b0;
    end
  end

  // sequencer
  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      state <= IDLE;
      job <= FIRST;
      code_reg <= '0;
      base <= '0;
      bit_index <= '0;
      short_count <= 1'b0;
      beta <= 1'b0;
      warm <= 1'b0;
      up <= 1'b0;
      range_run <= 1'b0;
      locked_reg <= 1'b0;
      timer <= '0;
      periods <= '0;
      cycles <= '0;
      count_low <= '0;
      count_high <= '0;
      kept <= '0;
      reference <= '0;
    end else if (!auto_sync[1]) begin
      state <= IDLE;
      beta <= 1'b0;
      locked_reg <= 1'b0;
    end else if (state == IDLE || range_sync[1] != range_run || failed) begin
      // (re)start: a cold search when the pins read 0, else a walk from the pins
      state <= START;
      job <= FIRST;
      timer <= '0;
      beta <= 1'b0;
      short_count <= 1'b0;
      locked_reg <= 1'b0;
      range_run <= range_sync[1];
      warm <= pins_sync != 6'd0;
      code_reg <= pins_sync != 6'd0 ? pins_sync : 6'd32;
    end else
      case (state)
        START:
          if (timer == TIMER_BITS'(START_CYCLES - 1))
            state <= DECIDE;
          else
            timer <= timer + 1'b1;

        SETTLE:
          if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
            state <= SKIP;
            timer <= '0;
          end else
            timer <= timer + 1'b1;

        // the rise that ends the skip starts the count
        SKIP:
          if (rise) begin
            timer <= '0;
            if (periods == PERIOD_BITS'(SKIP_PERIODS)) begin
              state <= COUNT;
              periods <= '0;
              cycles <= '0;
            end else
              periods <= periods + 1'b1;
          end else
            timer <= timer + 1'b1;

        COUNT: begin
          cycles <= cycles + 1'b1;
          if (rise) begin
            timer <= '0;
            if (periods == period_goal - 1'b1) begin
              periods <= '0;
              if (!beta) begin
                count_low <= cycles + 1'b1;
                beta <= 1'b1;
                state <= SKIP;
              end else begin
                count_high <= cycles + 1'b1;
                state <= DECIDE;
              end
            end else
              periods <= periods + 1'b1;
          end else
            timer <= timer + 1'b1;
        end

        DECIDE: begin
          job <= next_job;
          base <= next_base;
          bit_index <= next_bit;
          kept <= next_kept;
          reference <= next_reference;
          up <= next_up;
          if (finish || relock)
            locked_reg <= magnitude(next_kept) <= hold;

          code_reg <= measure;
          short_count <= measure_short;
          beta <= 1'b0;
          periods <= '0;
          timer <= '0;
          if (measure != code_reg)
            state <= SETTLE;
          else
            state <= SKIP;
        end

        default: state <= IDLE;
      endcase

  // mode mux
  assign master_en = auto_mode && state != IDLE;
  assign code = master_en ? code_reg : code_pins;
  assign beta_sel = auto_mode && beta;
  assign locked = auto_mode && locked_reg;

endmodule
