`timescale 1ns / 1ps

// Reset test of gs_phases, for the RTL and for the routed netlist with the kit's cell models.
// Every input starts unknown. Power-down alone, and then reset, must bring every output to a known
// level while the other inputs are unknown or toggling.
module gs_phases_reset_tb;

  localparam real ClockPeriod = 3.90625;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic hold = 1'bx;
  logic pd = 1'bx;
  wire ph1, ph1e, ph2, servo_hold;

  int reset_unknowns = 0;
  int samples = 0;
  int seed = 11;

  gs_phases dut (
      .clk  (clk),
      .rst_n(rst_n),
      .hold (hold),
      .pd   (pd),
      .ph1  (ph1),
      .ph1e (ph1e),
      .ph2  (ph2),
      .servo_hold(servo_hold)
  );

  // one unknown count for each output that is x or z at a sample
  task automatic sample(input string when);
    logic [3:0] outputs;
    outputs = {servo_hold, ph2, ph1e, ph1};
    samples++;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        $display("UNKNOWN %0t: output %0d is %b %s", $time, bit_index, outputs[bit_index], when);
        reset_unknowns++;
      end
    end
  endtask

  task automatic clock_cycles(input int cycles, input bit toggle_hold, input string when);
    repeat (cycles) begin
      #(ClockPeriod / 2.0) clk = 1'b1;
      if (toggle_hold) #0.4 hold = $urandom(seed) % 2;
      #0.5 sample({when, ", after a rising clock edge"});
      #(ClockPeriod / 2.0 - 0.5 - (toggle_hold ? 0.4 : 0.0)) clk = 1'b0;
    end
  endtask

  initial begin
    // power-down asserted with clk, hold and rst_n unknown
    #1.0 pd = 1'b1;
    #1.0 sample("in power-down, clk, hold and rst_n unknown");

    // clock running in power-down, rst_n and hold unknown
    clk = 1'b0;
    clock_cycles(4, 1'b0, "in power-down");

    // reset asserted, pd unknown
    rst_n = 1'b0;
    pd = 1'bx;
    #1.0 sample("in reset, pd unknown");

    // clock running, hold unknown
    clock_cycles(4, 1'b0, "in reset");

    // clock running, hold and pd toggling
    fork
      clock_cycles(8, 1'b1, "in reset");
      repeat (8) #(0.37 * ClockPeriod) pd = $urandom(seed) % 2;
    join

    // clock unknown again, hold and pd unknown
    clk = 1'bx;
    hold = 1'bx;
    pd = 1'bx;
    #2.0 sample("in reset, clk unknown again");

    // release with known inputs; the outputs must stay known through the servo hold and after it
    clk = 1'b0;
    hold = 1'b0;
    pd = 1'b0;
    #(ClockPeriod / 2.0) rst_n = 1'b1;
    repeat (800) begin
      #(ClockPeriod / 2.0) clk = 1'b1;
      #0.5 sample("after reset");
      #(ClockPeriod / 2.0 - 0.5) clk = 1'b0;
    end

    if (samples != 819) begin
      $display("error: %0d samples taken, 819 expected", samples);
      $fatal(1);
    end
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
