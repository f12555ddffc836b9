`timescale 1ns / 1ps

// Phase generator for the residue stage. A 4-bit state counter steps once per clk
// (16 states per conversion), and ph1, ph1e and ph2 are decoded from the state.
// Each phase is its own flop loaded from the decode of the next state, so no output is
// combinational and none can glitch while several counter bits switch at 7 to 8 or 15 to 0.
// While hold is high the counter stops, which keeps the present phase for as long as needed.
module gs_phases (
    input  logic clk,
    input  logic rst_n,
    input  logic hold,
    output logic ph1,
    output logic ph1e,
    output logic ph2
);

  localparam logic [3:0] LastSample = 4'd6;
  localparam logic [3:0] LastEarlySample = 4'd5;
  localparam logic [3:0] FirstAmplify = 4'd8;
  localparam logic [3:0] LastAmplify = 4'd14;

  logic [3:0] state;
  logic [3:0] state_next;

  assign state_next = hold ? state : state + 4'd1;

  // Reset parks the counter in gap state 15, so the first clock after reset opens ph1.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= 4'd15;
      ph1   <= 1'b0;
      ph1e  <= 1'b0;
      ph2   <= 1'b0;
    end else begin
      state <= state_next;
      ph1   <= state_next <= LastSample;
      ph1e  <= state_next <= LastEarlySample;
      ph2   <= (state_next >= FirstAmplify) && (state_next <= LastAmplify);
    end
  end

endmodule

// Top level for ngspice d_cosim (Icarus). It carries one input and one output vector,
// and d_cosim maps the first node of each bracketed list to the most significant bit.
//   controls[2] hold, controls[1] rst_n, controls[0] clk
//   phases[2] ph2, phases[1] ph1e, phases[0] ph1
module gs_phases_cosim (
    input  logic [2:0] controls,
    output logic [2:0] phases
);

  gs_phases phases_core (
      .clk  (controls[0]),
      .rst_n(controls[1]),
      .hold (controls[2]),
      .ph1  (phases[0]),
      .ph1e (phases[1]),
      .ph2  (phases[2])
  );

endmodule
