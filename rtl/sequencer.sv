`timescale 1ns / 1ps

module sequencer #(
    // 0.98 ms at 32.768 kHz, the highest operating clock, for the log loop
    // to settle at 31.25 nA and the inputs to recover after test mode
    parameter int HOLD_CYCLES = 32
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    output logic test,
    output logic enable_quarter,
    output logic enable_unity,
    output logic enable_double,
    output logic ready
);

  typedef enum logic [2:0] {
    IDLE,
    QUARTER,
    UNITY,
    DOUBLE,
    RECOVER
  } state_t;

  localparam int COUNT_WIDTH = $clog2(HOLD_CYCLES);

  state_t state, state_next;
  logic [COUNT_WIDTH-1:0] count;
  logic [1:0] test_en_sync;
  logic test_en_last;
  logic armed;
  logic start;
  logic hold_done;

  // test_en is asynchronous to clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_en_sync <= 2'b11;
      test_en_last <= 1'b1;
    end else begin
      test_en_sync <= {test_en_sync[0], test_en};
      test_en_last <= test_en_sync[1];
    end
  end

  // only a rising edge seen while idle starts a run, and test_en must have
  // been low in idle since the last run or the reset, so a level held high
  // never starts or restarts one
  assign start = armed && (state == IDLE) && test_en_sync[1] && !test_en_last;
  assign hold_done = (count == COUNT_WIDTH'(HOLD_CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed <= 1'b0;
    end else if (start) begin
      armed <= 1'b0;
    end else if (state == IDLE && !test_en_sync[1]) begin
      armed <= 1'b1;
    end
  end

  always_comb begin
    state_next = state;
    case (state)
      IDLE:    if (start) state_next = QUARTER;
      QUARTER: if (hold_done) state_next = UNITY;
      UNITY:   if (hold_done) state_next = DOUBLE;
      DOUBLE:  if (hold_done) state_next = RECOVER;
      RECOVER: if (hold_done) state_next = IDLE;
      default: state_next = IDLE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
    end else begin
      state <= state_next;
      if (state == IDLE || hold_done) count <= '0;
      else count <= count + 1'b1;
    end
  end

  // outputs from flops, decoded from the next state so that they change
  // with the state itself
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test <= 1'b0;
      enable_quarter <= 1'b0;
      enable_unity <= 1'b0;
      enable_double <= 1'b0;
      ready <= 1'b1;
    end else begin
      test <= state_next == QUARTER || state_next == UNITY || state_next == DOUBLE;
      enable_quarter <= state_next == QUARTER;
      enable_unity <= state_next == UNITY;
      enable_double <= state_next == DOUBLE;
      ready <= state_next == IDLE;
    end
  end

endmodule
