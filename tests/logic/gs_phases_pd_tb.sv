`timescale 1ns / 1ps

// Self-checking testbench of power-down and the servo hold of gs_phases, for the RTL and the routed netlist.
module gs_phases_pd_tb #(
    parameter int HoldConversions = 16
);

  localparam real ClockPeriod = 3.90625;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic hold = 1'b0;
  logic pd = 1'b0;
  logic ph1, ph1e, ph2, servo_hold;
  logic cleared;

  int failures = 0;
  int seed = 23;
  int expected_state = 15;
  int entries = 0;
  bit started = 1'b0;
  bit pd_state[16];
  int pd_in_reset = 0;
  int short_pulses = 0;
  int counts_completed = 0;
  int saturated_checks = 0;
  realtime last_edge = -1.0;
  realtime last_clear = -1.0;

  // The routed netlist has no parameter, so the bench is built with HoldConversions set to the
  // RTL's default and checks the count against it.
  gs_phases dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .hold      (hold),
      .pd        (pd),
      .ph1       (ph1),
      .ph1e      (ph1e),
      .ph2       (ph2),
      .servo_hold(servo_hold)
  );

  always #(ClockPeriod / 2.0) clk = ~clk;

  task automatic fail(input string message);
    $display("FAIL %0t: %s (state %0d, entries %0d, rst_n %b pd %b, ph1 %b ph1e %b ph2 %b servo_hold %b)",
             $time, message, expected_state, entries, rst_n, pd, ph1, ph1e, ph2, servo_hold);
    failures++;
  endtask

  // reference model
  assign cleared = !rst_n || pd;
  always @(posedge clk or posedge cleared) begin
    if (cleared) begin
      expected_state <= 15;
      entries <= 0;
    end else if (!hold) begin
      expected_state <= (expected_state + 1) % 16;
      if (expected_state == 15 && entries <= HoldConversions) entries <= entries + 1;
    end
  end

  task automatic compare(input string when);
    if (!started) return;
    if (ph1 !== (expected_state <= 6)) fail({"ph1 wrong ", when});
    if (ph1e !== (expected_state <= 5)) fail({"ph1e wrong ", when});
    if (ph2 !== (expected_state >= 8 && expected_state <= 14)) fail({"ph2 wrong ", when});
    if (servo_hold !== (entries <= HoldConversions)) fail({"servo_hold wrong ", when});
    if (cleared && {ph1, ph1e, ph2, servo_hold} !== 4'b0001) fail({"not cleared ", when});
  endtask

  always @(negedge clk) compare("between clock edges");
  always @(posedge clk) #0.001 compare("after a clock edge");
  always @(pd or rst_n) #0.001 compare("after pd or rst_n moved");

  // outputs move only on a rising clock edge, or when pd or reset is asserted
  always @(posedge clk) last_edge = $realtime;
  always @(posedge cleared) last_clear = $realtime;
  always @(ph1 or ph1e or ph2 or servo_hold) begin
    if (started && $realtime != last_edge && $realtime != last_clear)
      fail("an output moved away from a clock edge and a clear");
  end

  // each end of the servo hold, counted once its count is confirmed
  always @(negedge servo_hold) begin
    #0.001;
    if (started && !cleared && entries == HoldConversions + 1) counts_completed++;
  end

  task automatic wait_state(input int state);
    do begin
      @(posedge clk);
      #0.001;
    end while (expected_state != state || cleared);
  endtask

  task automatic conversions(input int count);
    repeat (16 * count) @(posedge clk);
  endtask

  // the whole hold and then some, so that a counter that wraps is seen too
  task automatic full_count;
    conversions(2 * HoldConversions + 4);
    @(negedge clk);
    if (servo_hold !== 1'b0) fail("servo_hold still high long after release");
    saturated_checks++;
  endtask

  // pd asserted in one state at an offset after its clock edge, held over one or more clock
  // edges with hold toggling, and released mid-cycle
  task automatic power_down(input int state, input real offset, input int edges, input real release_offset);
    wait_state(state);
    #(offset - 0.001) pd = 1'b1;
    pd_state[state] = 1'b1;
    repeat (edges) begin
      @(posedge clk);
      #0.3 hold = $urandom(seed) % 2;
    end
    #(release_offset - 0.3) pd = 1'b0;
    hold = 1'b0;
  endtask

  // pd pulse shorter than a clock period
  task automatic pulse(input int state, input real offset, input real width);
    wait_state(state);
    #(offset - 0.001) pd = 1'b1;
    pd_state[state] = 1'b1;
    #(width) pd = 1'b0;
    short_pulses++;
  endtask

  initial begin
    // reset before the first clock edge
    #0.1 rst_n = 1'b0;
    started = 1'b1;
    #(3 * ClockPeriod);
    @(negedge clk) rst_n = 1'b1;
    full_count();

    // pd in every state, each followed by the whole hold
    for (int state = 0; state < 16; state++) begin
      power_down(state, 0.2 + 0.23 * state, 1 + state % 4, 0.5 + 0.17 * state);
      full_count();
    end

    // pd again partway through the hold, which restarts the count
    for (int state = 15; state >= 0; state -= 5) begin
      power_down(state, 1.1, 1, 1.4);
      conversions(HoldConversions / 2);
    end
    full_count();

    // pd pulses in a sample state and an amplify state, across a clock edge, and a short glitch
    pulse(3, 0.5, 1.0);
    full_count();
    pulse(11, 0.4, 2.2);
    full_count();
    pulse(13, 3.5, 1.0);
    full_count();
    pulse(5, 1.0, 0.05);
    full_count();

    // pd pulsed while in reset, count from the release of reset
    wait_state(9);
    #1.0 rst_n = 1'b0;
    #2.0 pd = 1'b1;
    pd_in_reset++;
    repeat (2) @(posedge clk);
    #0.7 pd = 1'b0;
    repeat (3) @(posedge clk);
    #1.2 rst_n = 1'b1;
    full_count();

    // reset released in pd, count from the release of pd
    wait_state(2);
    #0.6 rst_n = 1'b0;
    #0.4 pd = 1'b1;
    pd_in_reset++;
    repeat (2) @(posedge clk);
    #0.9 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1.5 pd = 1'b0;
    full_count();

    // reset pulsed in pd
    wait_state(12);
    #0.8 pd = 1'b1;
    #1.0 rst_n = 1'b0;
    pd_in_reset++;
    #1.0 rst_n = 1'b1;
    @(posedge clk);
    #1.3 pd = 1'b0;
    full_count();

    // pd and reset released together
    wait_state(7);
    #0.5 rst_n = 1'b0;
    pd = 1'b1;
    pd_in_reset++;
    repeat (2) @(posedge clk);
    #1.0 rst_n = 1'b1;
    pd = 1'b0;
    full_count();

    // pd at random points with hold toggling
    repeat (600) begin
      @(posedge clk);
      #(0.2 + 0.1 * ($urandom(seed) % 15)) hold = ($urandom(seed) % 3) == 0;
      if ($urandom(seed) % 40 == 0) begin
        pd = 1'b1;
        repeat ($urandom(seed) % 3) @(posedge clk);
        #(0.3 + 0.1 * ($urandom(seed) % 15)) pd = 1'b0;
      end
    end
    @(negedge clk) hold = 1'b0;
    full_count();

    // coverage
    for (int state = 0; state < 16; state++)
      if (!pd_state[state]) fail($sformatf("pd was never asserted in state %0d", state));
    if (short_pulses != 4) fail("not every short pd pulse was applied");
    if (pd_in_reset != 4) fail("not every case of pd with reset was applied");
    if (counts_completed < 27) fail($sformatf("only %0d servo holds were seen to end on their count", counts_completed));
    if (saturated_checks != 27) fail("not every hold was followed past its end");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
