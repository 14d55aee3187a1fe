// =============================================================================
// rd_sequencer.sv: enable, mute and reset sequencer of the bridge
// =============================================================================

module rd_sequencer #(
    parameter int WAIT_PERIODS = 8,
    parameter int MUTE_PERIODS = 8,
    parameter int STOP_PERIODS = 8
) (
    input  logic EN,
    input  logic TEST,
    input  logic CLK,
    input  logic CLKBAD,
    output logic ON,
    output logic BEN,
    output logic RST,
    output logic MUTE,
    output logic SEN
);

  typedef enum logic [1:0] {
    OFF   = 2'd0,
    START = 2'd1,
    RUN   = 2'd2,
    STOP  = 2'd3
  } state_t;

  localparam int LONGEST    = WAIT_PERIODS > MUTE_PERIODS
                             ? (WAIT_PERIODS > STOP_PERIODS ? WAIT_PERIODS : STOP_PERIODS)
                             : (MUTE_PERIODS > STOP_PERIODS ? MUTE_PERIODS : STOP_PERIODS);
  localparam int COUNT_BITS = LONGEST > 2 ? $clog2(LONGEST) : 1;

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------
  // CLKBAD clears both stages at once and its release is taken on CLK, so
  // every other register leaves reset on a valley, never between two.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or posedge CLKBAD)
    if (CLKBAD) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ---------------------------------------------------------------------------
  // Input synchronisers
  // ---------------------------------------------------------------------------
  logic [1:0] enable_sync;
  logic [1:0] test_sync;
  logic       enable;
  logic       test;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      enable_sync <= 2'b00;
      test_sync   <= 2'b00;
    end else begin
      enable_sync <= {enable_sync[0], EN};
      test_sync   <= {test_sync[0], TEST};
    end

  assign enable = enable_sync[1];
  assign test   = test_sync[1];

  // ---------------------------------------------------------------------------
  // State and period count
  // ---------------------------------------------------------------------------
  // START waits for bias and carrier with the bridge off. RUN holds the mute
  // for its first MUTE_PERIODS, then releases it. STOP always runs to its
  // end, so an EN that returns meanwhile restarts from OFF through START.
  state_t                state;
  state_t                state_next;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] count_next;
  logic                  muted;
  logic                  muted_next;

  always_comb begin
    state_next = state;
    count_next = count;
    muted_next = muted;

    case (state)
      OFF:
        if (enable) begin
          state_next = START;
          count_next = '0;
        end

      START:
        if (!enable) begin
          state_next = OFF;
        end else if (count == COUNT_BITS'(WAIT_PERIODS - 1)) begin
          state_next = RUN;
          count_next = '0;
          muted_next = 1'b1;
        end else begin
          count_next = count + 1'b1;
        end

      RUN:
        if (!enable) begin
          state_next = STOP;
          count_next = '0;
          muted_next = 1'b1;
        end else if (muted && count == COUNT_BITS'(MUTE_PERIODS - 1)) begin
          muted_next = 1'b0;
        end else if (muted) begin
          count_next = count + 1'b1;
        end

      STOP:
        if (count == COUNT_BITS'(STOP_PERIODS - 1)) begin
          state_next = OFF;
          count_next = '0;
        end else begin
          count_next = count + 1'b1;
        end

      default: begin
        state_next = OFF;
        count_next = '0;
        muted_next = 1'b1;
      end
    endcase
  end

  // ---------------------------------------------------------------------------
  // Registers and outputs
  // ---------------------------------------------------------------------------
  // Each output is the next-state value registered on its own flip-flop, so
  // BEN and RST change on the same valley and no output can glitch.
  logic busy;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      state <= OFF;
      count <= '0;
      muted <= 1'b1;
      busy  <= 1'b0;
      BEN   <= 1'b0;
      RST   <= 1'b1;
      MUTE  <= 1'b1;
      SEN   <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      muted <= muted_next;
      busy  <= state_next != OFF;
      BEN   <= state_next == RUN || state_next == STOP;
      RST   <= !(state_next == RUN || state_next == STOP);
      MUTE  <= muted_next || state_next != RUN || test;
      SEN   <= test && state_next != OFF;
    end

  // ON is combinational on the raw EN, because CLK runs only while ON is high.
  assign ON = EN || busy;

endmodule
