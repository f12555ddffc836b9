`timescale 1ns / 1ps

// Phase generator for the residue stage. A 4-bit state counter steps once per clk
// (16 states per conversion), and ph1, ph1e and ph2 are decoded from the state.
// Each phase is its own flop loaded from the decode of the next state, so no output is
// combinational and none can glitch while several counter bits switch at 7 to 8 or 15 to 0.
// Reset and power-down both clear every flop at once and let go at the next clock, and
// servo_hold then stays high for HoldConversions conversions while the CMFB settles.
module gs_phases #(
    // After an unbounded power-down the CMFB alone still moved the output common mode by more than
    // 2 mV a conversion for 13 conversions at ff_hot, but after reset it settled within 5. A hold
    // of 13 left the servo too little of the stage's record after reset, where the output common
    // mode ended at 0.584 V at ss_hot, so one count serving both releases is 8.
    parameter int HoldConversions = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic hold,
    input  logic pd,
    output logic ph1,
    output logic ph1e,
    output logic ph2,
    output logic servo_hold
);

  localparam logic [3:0] LastSample = 4'd6;
  localparam logic [3:0] LastEarlySample = 4'd5;
  localparam logic [3:0] FirstAmplify = 4'd8;
  localparam logic [3:0] LastAmplify = 4'd14;
  localparam int CountWidth = $clog2(HoldConversions + 2);
  localparam logic [CountWidth-1:0] HoldEnd = CountWidth'(HoldConversions);

  logic clear_n;
  logic [3:0] state;
  logic [3:0] state_next;
  logic [CountWidth-1:0] conversions;
  logic [CountWidth-1:0] conversions_next;

  assign clear_n = rst_n & ~pd;
  assign state_next = hold ? state : state + 4'd1;

  // conversions opened since the release, counted up to one past the hold
  assign conversions_next = (state_next == 4'd0 && state != 4'd0 && conversions <= HoldEnd)
                            ? conversions + 1'b1 : conversions;

  // Clearing parks the counter in gap state 15, so the first clock after release opens ph1.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state       <= 4'd15;
      ph1         <= 1'b0;
      ph1e        <= 1'b0;
      ph2         <= 1'b0;
      conversions <= '0;
      servo_hold  <= 1'b1;
    end else begin
      state       <= state_next;
      ph1         <= state_next <= LastSample;
      ph1e        <= state_next <= LastEarlySample;
      ph2         <= (state_next >= FirstAmplify) && (state_next <= LastAmplify);
      conversions <= conversions_next;
      servo_hold  <= conversions_next <= HoldEnd;
    end
  end

endmodule

// Top level for ngspice d_cosim (Icarus). It carries one input and one output vector,
// and d_cosim maps the first node of each bracketed list to the most significant bit.
//   controls[3] pd, controls[2] hold, controls[1] rst_n, controls[0] clk
//   phases[3] servo_hold, phases[2] ph2, phases[1] ph1e, phases[0] ph1
module gs_phases_cosim (
    input  logic [3:0] controls,
    output logic [3:0] phases
);

  gs_phases phases_core (
      .clk       (controls[0]),
      .rst_n     (controls[1]),
      .hold      (controls[2]),
      .pd        (controls[3]),
      .ph1       (phases[0]),
      .ph1e      (phases[1]),
      .ph2       (phases[2]),
      .servo_hold(phases[3])
  );

endmodule
