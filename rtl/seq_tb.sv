// Self-checking testbench for the wake-up sequencer
`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD = 125.0;
  localparam int RELEASE_EDGE = 17;
  localparam int READY_EDGE = 24;
  localparam int EDGE_LIMIT = 40;

  logic CLK = 1'b0;
  logic EN;
  wire  PD_N, RST_N, READY, CKEN;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  seq dut (.CLK, .EN, .PD_N, .RST_N, .READY, .CKEN);

  // 8 MHz clock, rising at 62.5 ns
  always #(PERIOD / 2) CLK = ~CLK;

  // Edge bookkeeping since EN last rose
  int  edges = 0;
  int  gated_edges = 0;
  int  rst_n_edge = -1;
  int  ready_edge = -1;
  int  cken_edge = -1;
  real en_rise_time = 0.0;
  real rst_n_delay = -1.0;
  real ready_delay = -1.0;
  bit  been_low = 1'b0;

  always @(posedge EN) begin
    edges = 0;
    rst_n_edge = -1;
    ready_edge = -1;
    cken_edge = -1;
    rst_n_delay = -1.0;
    ready_delay = -1.0;
    en_rise_time = $realtime;
  end

  always @(posedge CLK) if (EN === 1'b1) edges++;
  always @(posedge dut.gated_clk) gated_edges++;

  always @(posedge RST_N) if (EN === 1'b1) begin
    rst_n_edge = edges;
    rst_n_delay = $realtime - en_rise_time;
  end

  always @(posedge READY) if (EN === 1'b1) begin
    ready_edge = edges;
    ready_delay = $realtime - en_rise_time;
  end

  always @(posedge CKEN) if (EN === 1'b1) cken_edge = edges;

  // Unknown outputs once EN has been low
  always @(EN) if (EN === 1'b0) been_low = 1'b1;

  // Icarus gives $isunknown of a concatenation as 1 even when every bit is
  // known, so we test the reduction XOR for X instead.
  always @(CLK) if (been_low && (^{PD_N, RST_N, READY, CKEN}) === 1'bx) begin
    unknown_outputs++;
    $display("FAIL: unknown output at %t: PD_N=%b RST_N=%b READY=%b CKEN=%b", $realtime, PD_N, RST_N, READY, CKEN);
  end

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL: %s (at %t)", what, $realtime);
    end
  endtask

  task automatic check_cleared(input string when);
    check(PD_N === 1'b0 && RST_N === 1'b0 && READY === 1'b0 && CKEN === 1'b0,
          $sformatf("%s: outputs PD_N=%b RST_N=%b READY=%b CKEN=%b, expected all 0",
                    when, PD_N, RST_N, READY, CKEN));
  endtask

  // Waits for READY, by edges, then checks where RST_N and READY came
  task automatic check_wake(input string name, input bit from_falling_edge);
    int waited = 0;
    while (READY !== 1'b1 && waited < EDGE_LIMIT) begin
      @(posedge CLK);
      waited++;
      #1;
    end
    check(cken_edge == 2, $sformatf("%s: CKEN rose on edge %0d, expected 2", name, cken_edge));
    check(rst_n_edge == RELEASE_EDGE,
          $sformatf("%s: RST_N released on edge %0d, expected %0d", name, rst_n_edge, RELEASE_EDGE));
    check(ready_edge == READY_EDGE,
          $sformatf("%s: READY rose on edge %0d, expected %0d", name, ready_edge, READY_EDGE));
    if (from_falling_edge) begin
      check(rst_n_delay >= 2000.0 && rst_n_delay == (RELEASE_EDGE - 0.5) * PERIOD,
            $sformatf("%s: RST_N released %0.1f ns after EN", name, rst_n_delay));
      check(ready_delay == (READY_EDGE - 0.5) * PERIOD,
            $sformatf("%s: READY rose %0.1f ns after EN", name, ready_delay));
    end
    $display("%s: RST_N on edge %0d, READY on edge %0d", name, rst_n_edge, ready_edge);
  endtask

  task automatic check_holds(input string name);
    logic [4:0] count_at_ready = dut.count;
    repeat (10) @(posedge CLK);
    #1;
    check(READY === 1'b1 && RST_N === 1'b1 && PD_N === 1'b1 && CKEN === 1'b1,
          $sformatf("%s: outputs fell after READY", name));
    check(dut.count === count_at_ready, $sformatf("%s: counter moved after READY", name));
  endtask

  task automatic drop_en(input string name);
    EN = 1'b0;
    #1;
    check_cleared({name, ", 1 ns after EN fell"});
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $dumpfile("seq_tb.vcd");
    $dumpvars(0, seq_tb);

    // Power-down with the clock running
    // EN goes from X to 0 at time 0 so that the clear sees a falling edge.
    EN = 1'b0;
    #1;
    check_cleared("power-down at start");
    gated_edges = 0;
    repeat (8) @(negedge CLK);
    check_cleared("power-down after 8 clocks");
    check(gated_edges == 0, $sformatf("power-down: counter clock ran %0d edges", gated_edges));

    // Wake from a falling edge
    @(negedge CLK);
    EN = 1'b1;
    #1;
    check(PD_N === 1'b1 && RST_N === 1'b0 && READY === 1'b0,
          "falling-edge wake: PD_N must follow EN at once, RST_N and READY stay low");
    check_wake("falling-edge wake", 1'b1);
    check_holds("falling-edge wake");

    // 50 ns EN-low pulse after READY
    @(negedge CLK);
    drop_en("50 ns pulse");
    #49;
    EN = 1'b1;
    check_wake("50 ns pulse", 1'b0);

    // EN drops mid-count
    @(negedge CLK);
    drop_en("mid-count setup");
    repeat (2) @(negedge CLK);
    EN = 1'b1;
    repeat (10) @(posedge CLK);
    #20;
    check(RST_N === 1'b0 && READY === 1'b0 && dut.count != 0, "mid-count: counter running before the drop");
    drop_en("mid-count drop");
    check(dut.count === 5'd0, "mid-count drop: counter cleared");
    repeat (3) @(negedge CLK);
    EN = 1'b1;
    check_wake("restart after mid-count drop", 1'b1);

    // EN 1 ns before a rising edge, which then counts as edge 1
    @(negedge CLK);
    drop_en("1 ns before edge setup");
    @(posedge CLK);
    #(PERIOD - 1.0);
    EN = 1'b1;
    check_wake("EN 1 ns before edge", 1'b0);

    // EN 1 ns after a rising edge
    @(negedge CLK);
    drop_en("1 ns after edge setup");
    @(posedge CLK);
    #1;
    EN = 1'b1;
    check_wake("EN 1 ns after edge", 1'b0);

    // Final power-down
    @(negedge CLK);
    drop_en("final power-down");
    repeat (4) @(negedge CLK);
    check_cleared("final power-down after 4 clocks");

    check(unknown_outputs == 0, $sformatf("%0d unknown output samples after EN was low", unknown_outputs));
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failed != 0) $display("SEQ_TB FAIL");
    else $display("SEQ_TB PASS");
    $finish;
  end

endmodule
