// Trim controller sequences
`timescale 1ns / 1ps

module trim_ctrl_sequence_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       hit = 1'b0;
  logic       inj;
  logic [3:0] trim;
  logic       busy;
  logic       done;
  logic       underrange;

  // Pixel behaviour: hits out of 64 at each code, hit width and delay after inj
  int         hits_at_code[16];
  int         fired_at_code[16];
  int         injected_at_code[16];
  real        hit_width_ns = 5.0;
  real        hit_delay_ns = 60.0;
  bit         stuck_high = 1'b0;
  int         errors = 0;
  int         cases = 0;

  trim_ctrl dut (
      .clk(clk), .rst_n(rst_n), .start(start), .hit(hit), .inj(inj),
      .trim(trim), .busy(busy), .done(done), .underrange(underrange)
  );

  always #50 clk = ~clk;

  // Fire on the first hits_at_code[code] injections at each code
  int code_now;
  always @(posedge inj) begin
    code_now = trim;
    injected_at_code[code_now]++;
    if (!stuck_high && injected_at_code[code_now] <= hits_at_code[code_now]) begin
      fired_at_code[code_now]++;
      fork
        begin
          #(hit_delay_ns) hit = 1'b1;
          #(hit_width_ns) hit = 1'b0;
        end
      join_none
    end
  end

  always @(stuck_high) hit = stuck_high;

  task automatic clear_pixel();
    for (int code = 0; code < 16; code++) begin
      hits_at_code[code] = 0;
      fired_at_code[code] = 0;
      injected_at_code[code] = 0;
    end
  endtask

  // Give code below and one above the boundary counts either side of 32
  task automatic set_boundary(int boundary, int below_count, int above_count);
    clear_pixel();
    for (int code = 0; code < 16; code++) begin
      if (code < boundary) hits_at_code[code] = 0;
      else if (code == boundary) hits_at_code[code] = below_count;
      else if (code == boundary + 1) hits_at_code[code] = above_count;
      else hits_at_code[code] = 64;
    end
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b0;
  endtask

  task automatic run_trim(output int cycles);
    cycles = 0;
    pulse_start();
    while (!done && cycles < 8000) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  task automatic expect_result(string name, int code, bit low, int cycles, int most_cycles);
    cases++;
    if (!done || trim !== 4'(code) || underrange !== low || busy !== 1'b0 || cycles > most_cycles) begin
      errors++;
      $display("MISS %s: trim %0d underrange %b done %b busy %b after %0d cycles, expected trim %0d underrange %b",
               name, trim, underrange, done, busy, cycles, code, low);
    end else begin
      $display("pass %s: trim %0d underrange %b after %0d cycles", name, trim, underrange, cycles);
    end
  endtask

  initial begin
    int cycles;
    clear_pixel();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // Decide each bit at 31 and 33 hits, where the tie keeps the lower code
    for (int boundary = 0; boundary < 15; boundary++) begin
      set_boundary(boundary, 31, 33);
      run_trim(cycles);
      expect_result($sformatf("31 hits at code %0d, 33 at code %0d", boundary, boundary + 1), boundary, 1'b0,
                    cycles, 6600);
    end

    // Move to the code above when its count lies nearer 32
    for (int boundary = 0; boundary < 15; boundary++) begin
      set_boundary(boundary, 30, 33);
      run_trim(cycles);
      expect_result($sformatf("30 hits at code %0d, 33 at code %0d", boundary, boundary + 1), boundary + 1, 1'b0,
                    cycles, 6600);
    end

    // Keep code 15 when it fires on 31
    set_boundary(15, 31, 64);
    run_trim(cycles);
    expect_result("31 hits at code 15", 15, 1'b0, cycles, 5300);

    // Clear every bit at 63 and 64 hits, and flag code 0
    clear_pixel();
    for (int code = 0; code < 16; code++) hits_at_code[code] = (code == 0) ? 63 : 64;
    run_trim(cycles);
    expect_result("63 hits at code 0", 0, 1'b1, cycles, 6600);
    clear_pixel();
    for (int code = 0; code < 16; code++) hits_at_code[code] = 64;
    run_trim(cycles);
    expect_result("64 hits at every code", 0, 1'b1, cycles, 6600);

    // Code 0 with 32 hits is under range, with 31 it is trimmed
    set_boundary(0, 32, 64);
    hits_at_code[0] = 32;
    run_trim(cycles);
    expect_result("32 hits at code 0", 0, 1'b1, cycles, 6600);

    // Count a hit of 1.5 us once, and a hit still high when the catcher is cleared
    hit_width_ns = 1500.0;
    set_boundary(6, 31, 33);
    run_trim(cycles);
    expect_result("hits 1.5 us wide, 31 at code 6", 6, 1'b0, cycles, 5300);
    hit_width_ns = 1950.0;
    set_boundary(7, 31, 33);
    run_trim(cycles);
    expect_result("hits 1.95 us wide, still high at the next injection, 31 at code 7", 7, 1'b0, cycles, 5300);
    hit_width_ns = 5.0;

    // Count a hit that arrives 550 ns after inj
    hit_delay_ns = 550.0;
    set_boundary(9, 31, 33);
    run_trim(cycles);
    expect_result("hits 550 ns late, 31 at code 9", 9, 1'b0, cycles, 5300);
    hit_delay_ns = 60.0;

    // Read a hit stuck high as a hit on every injection
    clear_pixel();
    stuck_high = 1'b1;
    run_trim(cycles);
    expect_result("hit stuck high", 0, 1'b1, cycles, 6600);
    stuck_high = 1'b0;

    // Ignore start pulses during a trim
    set_boundary(10, 31, 33);
    pulse_start();
    repeat (1500) @(negedge clk);
    pulse_start();
    repeat (1500) @(negedge clk);
    pulse_start();
    cycles = 3006;
    while (!done && cycles < 8000) begin
      @(posedge clk);
      cycles++;
    end
    expect_result("start pulsed twice during the trim", 10, 1'b0, cycles, 5300);

    // Abort with a reset in the middle of an injection, then trim again
    set_boundary(4, 31, 33);
    pulse_start();
    wait (busy && trim == 4'b0100 && inj);
    #20 rst_n = 1'b0;
    #1;
    cases++;
    if (inj !== 1'b0 || busy !== 1'b0 || done !== 1'b0 || trim !== 4'b0000 || underrange !== 1'b0) begin
      errors++;
      $display("MISS reset during an injection: inj %b busy %b done %b trim %b", inj, busy, done, trim);
    end else begin
      $display("pass reset during an injection: every output at its reset level");
    end
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (200) @(negedge clk);
    cases++;
    if (busy !== 1'b0 || inj !== 1'b0) begin
      errors++;
      $display("MISS a trim began after the reset without a start");
    end else begin
      $display("pass no trim began after the reset without a start");
    end
    clear_pixel();
    set_boundary(4, 31, 33);
    run_trim(cycles);
    expect_result("trim after the aborted one", 4, 1'b0, cycles, 5300);

    // Hold start high through a reset, which must not begin a trim
    @(negedge clk) start = 1'b1;
    repeat (4) @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (100) @(negedge clk);
    cases++;
    if (busy !== 1'b0) begin
      errors++;
      $display("MISS a start held high through the reset began a trim");
    end else begin
      $display("pass a start held high through the reset began no trim");
    end
    start = 1'b0;

    $display("sequence cases %0d, misses %0d", cases, errors);
    $finish;
  end

endmodule
