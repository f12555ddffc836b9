`timescale 1ns / 1ps

// Self-checking bench of gs_phases against a reference count of the 16 states.
module gs_phases_tb;

  localparam real ClockPeriod = 3.90625;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic hold = 1'b0;
  logic ph1, ph1e, ph2;

  int failures = 0;
  int reset_unknowns = 0;
  int expected_state = 15;
  realtime last_edge = 0.0;

  gs_phases dut (
      .clk  (clk),
      .rst_n(rst_n),
      .hold (hold),
      .ph1  (ph1),
      .ph1e (ph1e),
      .ph2  (ph2)
  );

  always #(ClockPeriod / 2.0) clk = ~clk;

  // reference model
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) expected_state <= 15;
    else if (!hold) expected_state <= (expected_state + 1) % 16;
  end

  // outputs move only on a clock edge or at reset
  always @(posedge clk) last_edge = $realtime;
  always @(ph1 or ph1e or ph2) begin
    if (rst_n && $realtime != last_edge && $realtime > 0.0) begin
      $display("FAIL %0t: a phase moved away from a clock edge", $time);
      failures++;
    end
  end

  // phase decode and overlap, checked between edges
  always @(negedge clk) begin
    if (rst_n) begin
      if (ph1 !== (expected_state <= 6) || ph1e !== (expected_state <= 5)
          || ph2 !== (expected_state >= 8 && expected_state <= 14)) begin
        $display("FAIL %0t: state %0d gives ph1 %b ph1e %b ph2 %b", $time, expected_state, ph1,
                 ph1e, ph2);
        failures++;
      end
      if ((ph1 || ph1e) && ph2) begin
        $display("FAIL %0t: sample and amplify phases overlap", $time);
        failures++;
      end
      if (ph1e && !ph1) begin
        $display("FAIL %0t: ph1e high without ph1", $time);
        failures++;
      end
    end
  end

  task automatic check_reset_outputs();
    // Reduction XOR is x when any bit is x or z. Icarus 13 reports $isunknown of a
    // concatenation as 1 even when every bit is known.
    if ((^{ph1, ph1e, ph2}) === 1'bx) reset_unknowns++;
    if ({ph1, ph1e, ph2} !== 3'b000) begin
      $display("FAIL %0t: phases not low in reset", $time);
      failures++;
    end
  endtask

  initial begin
    // reset before any clock edge
    #0.1 rst_n = 1'b0;
    #1;
    check_reset_outputs();
    #(5 * ClockPeriod);
    check_reset_outputs();

    // free running, three conversions
    @(negedge clk) rst_n = 1'b1;
    repeat (48) @(posedge clk);

    // hold in the amplify phase, then release
    wait (expected_state == 10);
    @(negedge clk) hold = 1'b1;
    repeat (40) @(posedge clk);
    if (ph2 !== 1'b1) begin
      $display("FAIL %0t: ph2 dropped while held", $time);
      failures++;
    end
    @(negedge clk) hold = 1'b0;
    repeat (32) @(posedge clk);

    // reset in the middle of ph1 must drop every phase at once
    wait (expected_state == 3);
    #(ClockPeriod / 4.0) rst_n = 1'b0;
    #0.01;
    check_reset_outputs();
    #(2 * ClockPeriod);
    @(negedge clk) rst_n = 1'b1;
    repeat (20) @(posedge clk);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
