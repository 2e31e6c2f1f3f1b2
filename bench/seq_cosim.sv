// Sequencer model for ngspice d_cosim through Icarus
`timescale 1ns / 1ps

// ivlng maps the first node of each bracket list to the most significant
// bit, and vlnggen reorders separate ports, so we pass one vector each way.
module seq_cosim (
  input  logic [1:0] digital_in,   // {CLK, EN}
  output logic [3:0] digital_out   // {PD_N, RST_N, READY, CKEN}
);

  seq core (
    .CLK  (digital_in[1]),
    .EN   (digital_in[0]),
    .PD_N (digital_out[3]),
    .RST_N(digital_out[2]),
    .READY(digital_out[1]),
    .CKEN (digital_out[0])
  );

endmodule
