// Wake-up sequencer of the GLOBAND modulator.
// EN powers the analog blocks up at once through PD_N and, after a two-flop
// synchroniser, starts a counter of rising CLK edges that releases the
// resonator reset on edge 17 and raises READY on edge 24, then holds.
// EN low clears every flip-flop at once, and in power-down only the
// synchroniser is clocked because the counter runs on a gated clock.
module seq (
  input  logic CLK,
  input  logic EN,
  output logic PD_N,
  output logic RST_N,
  output logic READY,
  output logic CKEN
);

  // Edges are counted from EN. The synchroniser takes edges 1 and 2, so the
  // gated clock first ticks on edge 3 and the count before edge k is k - 3.
  localparam int unsigned RELEASE_EDGE = 17;
  localparam int unsigned READY_EDGE = 24;
  localparam int unsigned FIRST_GATED_EDGE = 3;

  logic [1:0] sync;
  logic       gated_clk;
  logic [4:0] count;
  logic       rst_n_q;
  logic       ready_q;

  // EN synchroniser
  // An EN edge inside the first flop's setup window can be taken one clock
  // late, and READY then comes on edge 25. This is allowed.
  always_ff @(posedge CLK or negedge EN)
    if (!EN) sync <= '0;
    else     sync <= {sync[0], 1'b1};

  // Counter clock gate
  sg13g2_lgcp_1 u_clock_gate (.GCLK(gated_clk), .CLK(CLK), .GATE(sync[1]));

  // Edge counter and output flags
  always_ff @(posedge gated_clk or negedge EN)
    if (!EN) begin
      count   <= '0;
      rst_n_q <= 1'b0;
      ready_q <= 1'b0;
    end else if (!ready_q) begin
      count <= count + 5'd1;
      if (count == 5'(RELEASE_EDGE - FIRST_GATED_EDGE)) rst_n_q <= 1'b1;
      if (count == 5'(READY_EDGE - FIRST_GATED_EDGE)) ready_q <= 1'b1;
    end

  // Output drivers
  sg13g2_buf_2 u_pd_n_buffer  (.X(PD_N),  .A(EN));
  sg13g2_buf_2 u_rst_n_buffer (.X(RST_N), .A(rst_n_q));
  sg13g2_buf_2 u_ready_buffer (.X(READY), .A(ready_q));
  sg13g2_buf_2 u_cken_buffer  (.X(CKEN),  .A(sync[1]));

endmodule
