// Trim controller reset test
`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam int CLOCK_NS = 100;
  localparam int TRIM_CYCLES = 6600;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       hit;
  logic       inj;
  logic [3:0] trim;
  logic       busy;
  logic       done;
  logic       underrange;

  logic [7:0] outputs;
  logic [7:0] unknown;
  int         checks;
  int         wrong_values;
  int         false_starts;
  bit         clock_on;
  bit         hits_on;
  int         hit_seed;

  trim_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .hit(hit),
      .inj(inj),
      .trim(trim),
      .busy(busy),
      .done(done),
      .underrange(underrange)
  );

  assign outputs = {inj, trim, busy, done, underrange};

  // Record every output bit that is x or z
  task automatic check(string where);
    logic [7:0] now;
    now = '0;
    for (int index = 0; index < 8; index++) begin
      now[index] = $isunknown(outputs[index]);
    end
    if (now != 0 && (unknown | now) != unknown)
      $display("unknown output bits %b (inj trim busy done underrange) %s at %t", now, where, $realtime);
    unknown |= now;
    checks++;
  endtask

  // Check the values held in reset
  task automatic check_reset_values(string where);
    if (outputs !== 8'b0000_0000) begin
      if (wrong_values == 0)
        $display("outputs %b in reset %s at %t, all zero expected", outputs, where, $realtime);
      wrong_values++;
    end
  endtask

  // Run the clock once started
  initial begin
    wait (clock_on);
    clk = 1'b0;
    forever #(CLOCK_NS / 2) clk = ~clk;
  end

  // Toggle hit at uneven times, with pulses of a few nanoseconds among them
  initial begin
    int gap;
    wait (hits_on);
    hit_seed = 17;
    hit = 1'b0;
    forever begin
      gap = 3 + $urandom(hit_seed) % 700;
      hit_seed = hit_seed + 1;
      #(gap * 1ns) hit = ~hit;
      check("on a hit edge");
    end
  end

  // Check after every clock edge
  always @(negedge clk) if (clock_on) check("after a clock edge");

  initial begin
    unknown = '0;
    checks = 0;
    wrong_values = 0;
    false_starts = 0;
    $timeformat(-6, 3, " us", 0);

    // Assert reset with every input and every flop unknown
    $display("asserting reset with clk, start and hit unknown");
    #20 rst_n = 1'b0;
    #1 check("right after rst_n fell");
    check_reset_values("with the inputs unknown");

    // Run the clock and toggle hit in reset, start still unknown
    $display("running the clock and toggling hit in reset");
    clock_on = 1'b1;
    hits_on = 1'b1;
    repeat (20) @(posedge clk);
    #13 check("in reset with the clock running");
    check_reset_values("with the clock running");

    // Release with start low
    $display("releasing reset with start low");
    start = 1'b0;
    repeat (3) @(posedge clk);
    #37 rst_n = 1'b1;
    repeat (60) begin
      @(posedge clk);
      if (busy === 1'b1) false_starts++;
    end

    // Run a whole trim with hit toggling
    $display("starting a trim with hit toggling");
    #21 start = 1'b1;
    repeat (10) @(posedge clk);
    #19 start = 1'b0;
    fork
      begin
        wait (done === 1'b1);
        $display("the trim ended with code %b, underrange %b, at %t", trim, underrange, $realtime);
      end
      begin
        repeat (TRIM_CYCLES) @(posedge clk);
        $display("done did not rise within %0d cycles", TRIM_CYCLES);
      end
    join_any
    disable fork;
    repeat (5) @(posedge clk);

    // Reset in the middle of a trim, with start held high through the reset
    $display("starting a trim and resetting it with start high");
    #21 start = 1'b1;
    repeat (300) @(posedge clk);
    #29 rst_n = 1'b0;
    #1 check("right after rst_n fell during a trim");
    check_reset_values("during a trim");
    repeat (10) @(posedge clk);
    #41 rst_n = 1'b1;
    repeat (100) begin
      @(posedge clk);
      if (busy === 1'b1) false_starts++;
    end

    // Release with start high from the first edge
    $display("resetting with start high and releasing");
    #23 rst_n = 1'b0;
    #1 check("right after rst_n fell with start high");
    check_reset_values("with start high");
    repeat (10) @(posedge clk);
    #7 rst_n = 1'b1;
    repeat (100) begin
      @(posedge clk);
      if (busy === 1'b1) false_starts++;
    end

    $display("checks = %0d", checks);
    $display("reset_value_errors = %0d", wrong_values);
    $display("false_starts = %0d", false_starts);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset test finished");
    $finish;
  end

endmodule
