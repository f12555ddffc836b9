`timescale 1ns / 1ps

// Self-checking testbench of gs_phases against a reference count of the 16 states.
module gs_phases_tb;

  localparam real ClockPeriod = 3.90625;
  localparam int HoldCycles = 5;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic hold = 1'b0;
  logic ph1, ph1e, ph2;

  int failures = 0;
  int expected_state = 15;
  int seed = 7;
  bit checked_state[16];
  bit held_state[16];
  int falls_checked = 0;
  int resets_checked = 0;
  realtime last_edge = 0.0;
  realtime ph1e_fall = -1.0;
  realtime reset_fall = 0.0;

  gs_phases dut (
      .clk  (clk),
      .rst_n(rst_n),
      .hold (hold),
      .pd   (1'b0),
      .ph1  (ph1),
      .ph1e (ph1e),
      .ph2  (ph2)
  );

  always #(ClockPeriod / 2.0) clk = ~clk;

  task automatic fail(input string message);
    $display("FAIL %0t: %s (state %0d, ph1 %b ph1e %b ph2 %b)", $time, message, expected_state, ph1,
             ph1e, ph2);
    failures++;
  endtask

  // reference model
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) expected_state <= 15;
    else if (!hold) expected_state <= (expected_state + 1) % 16;
  end

  // outputs move only on a rising clock edge, or when reset is asserted
  always @(posedge clk) last_edge = $realtime;
  always @(negedge rst_n) reset_fall = $realtime;
  always @(ph1 or ph1e or ph2) begin
    if ($realtime > 0.0 && $realtime != last_edge && $realtime != reset_fall)
      fail("a phase moved away from a clock edge");
  end

  // overlap, at every change
  always @(ph1 or ph1e or ph2) begin
    if ((ph1 || ph1e) && ph2) fail("sample and amplify phases overlap");
  end

  // ph1e must open with ph1 and fall at least one clock ahead of it
  always @(negedge ph1e) ph1e_fall = $realtime;
  always @(negedge ph1) begin
    if (rst_n) begin
      falls_checked++;
      if (ph1e !== 1'b0 || ph1e_fall < 0.0 || $realtime - ph1e_fall < ClockPeriod - 0.001)
        fail("ph1e did not fall a clock ahead of ph1");
    end
  end
  always @(posedge ph1) #0.001 if (ph1e !== 1'b1) fail("ph1 opened without ph1e");

  // decode of every state, between edges
  always @(negedge clk) begin
    if (rst_n) begin
      checked_state[expected_state] = 1'b1;
      if (ph1 !== (expected_state <= 6)) fail("ph1 decoded wrong");
      if (ph1e !== (expected_state <= 5)) fail("ph1e decoded wrong");
      if (ph2 !== (expected_state >= 8 && expected_state <= 14)) fail("ph2 decoded wrong");
      if ((expected_state == 7 || expected_state == 15) && {ph1, ph1e, ph2} !== 3'b000)
        fail("a phase is high in a gap state");
    end else if ({ph1, ph1e, ph2} !== 3'b000) begin
      fail("a phase is high in reset");
    end
  end

  // hold in one state for a few clocks; the phases must not move
  task automatic hold_in(input int state);
    logic [2:0] frozen;
    do @(negedge clk); while (expected_state != state);
    hold = 1'b1;
    frozen = {ph1, ph1e, ph2};
    repeat (HoldCycles) begin
      @(negedge clk);
      if ({ph1, ph1e, ph2} !== frozen || expected_state != state) fail($sformatf("hold in state %0d did not freeze the phases", state));
    end
    held_state[state] = 1'b1;
    hold = 1'b0;
  endtask

  // reset at some point in a clock cycle; every phase must drop at once and stay low
  task automatic reset_in(input int state, input real offset);
    do begin
      @(posedge clk);
      #0.001;
    end while (expected_state != state);
    #(offset - 0.001) rst_n = 1'b0;
    #0.001;
    resets_checked++;
    if ({ph1, ph1e, ph2} !== 3'b000) fail("reset did not drop every phase");
    repeat (3) begin
      @(posedge clk);
      hold = $urandom(seed) % 2;
      #0.001;
      if ({ph1, ph1e, ph2} !== 3'b000) fail("a phase rose in reset");
    end
    @(negedge clk) begin
      hold = 1'b0;
      rst_n = 1'b1;
    end
  endtask

  initial begin
    // reset before the first clock edge
    #0.1 rst_n = 1'b0;
    #(3 * ClockPeriod);
    @(negedge clk) rst_n = 1'b1;

    // three free-running conversions
    repeat (48) @(posedge clk);

    // hold in every state, in two orders
    for (int state = 0; state < 16; state++) hold_in(state);
    for (int state = 15; state >= 0; state -= 3) hold_in(state);

    // hold toggled at random for twenty conversions
    repeat (320) begin
      @(negedge clk) hold = ($urandom(seed) % 3) == 0;
    end
    @(negedge clk) hold = 1'b0;

    // reset in sample, amplify and gap states, early and late in the cycle
    reset_in(3, 0.3);
    reset_in(6, 3.5);
    reset_in(7, 1.0);
    reset_in(11, 2.0);
    reset_in(15, 0.1);
    repeat (32) @(posedge clk);

    // coverage
    for (int state = 0; state < 16; state++) begin
      if (!checked_state[state]) fail($sformatf("state %0d was never checked", state));
      if (!held_state[state]) fail($sformatf("state %0d was never held", state));
    end
    if (falls_checked < 10) fail("too few falls of ph1 were checked");
    if (resets_checked != 5) fail("not every reset was checked");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
