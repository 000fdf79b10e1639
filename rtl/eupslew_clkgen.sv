// ==============================================================================
// eupslew_clkgen.sv  two-phase non-overlapping clock generator
// ==============================================================================

`timescale 1ns / 1ps
`default_nettype none

module eupslew_clkgen (
  input  wire clk,
  input  wire rst_n,
  input  wire pd,
  output wire phi_rst,
  output wire phi_rst_b,
  output wire phi_int,
  output wire phi_int_b,
  output wire sleep,
  output wire sleep_b
);

  wire request, request_b;
  wire rst_raw, int_raw;
  wire int_delayed, rst_delayed;
  wire [8:1] int_delay;

  // ----------------------------------------------------------------------------
  // Reset request
  // ----------------------------------------------------------------------------
  // Requested while clk is high or rst_n is low, so rst_n low forces the reset
  // phase whatever clk does. sleep high holds the request as well.
  sg13g2_nand2b_1 xrequest   (.Y(request),   .A_N(clk), .B(rst_n));
  sg13g2_nor2_1   xrequest_b (.Y(request_b), .A(request), .B(sleep));

  // ----------------------------------------------------------------------------
  // Power-down
  // ----------------------------------------------------------------------------
  // pd is taken at the rise of request rather than of clk. sleep then changes
  // only after the request has risen, so request_b cannot pulse high when sleep
  // falls. Clocked by clk, the flip-flop raced the request gate at every clk
  // rise. rst_n low clears it.
  sg13g2_dfrbp_1  xsleep     (.Q(sleep), .Q_N(sleep_b), .CLK(request), .D(pd), .RESET_B(rst_n));

  // ----------------------------------------------------------------------------
  // Cross-coupled phases
  // ----------------------------------------------------------------------------
  sg13g2_nor2_1 xrst_nor (.Y(rst_raw), .A(request_b), .B(int_delayed));
  sg13g2_nor2_1 xint_nor (.Y(int_raw), .A(request),   .B(rst_delayed));

  // ----------------------------------------------------------------------------
  // Output drivers
  // ----------------------------------------------------------------------------
  sg13g2_buf_1 xrst_buffer   (.X(phi_rst),   .A(rst_raw));
  sg13g2_inv_1 xrst_inverter (.Y(phi_rst_b), .A(rst_raw));
  sg13g2_buf_2 xint_buffer   (.X(phi_int),   .A(int_raw));
  sg13g2_inv_1 xint_inverter (.Y(phi_int_b), .A(int_raw));

  // ----------------------------------------------------------------------------
  // phi_int to phi_rst delay
  // ----------------------------------------------------------------------------
  // Nine of the kit's slowest delay cells, counted from the loaded phi_int pin.
  // They are instances rather than logic, so synthesis keeps them.
  sg13g2_dlygate4sd3_1 xdelay_int1 (.X(int_delay[1]), .A(phi_int));
  sg13g2_dlygate4sd3_1 xdelay_int2 (.X(int_delay[2]), .A(int_delay[1]));
  sg13g2_dlygate4sd3_1 xdelay_int3 (.X(int_delay[3]), .A(int_delay[2]));
  sg13g2_dlygate4sd3_1 xdelay_int4 (.X(int_delay[4]), .A(int_delay[3]));
  sg13g2_dlygate4sd3_1 xdelay_int5 (.X(int_delay[5]), .A(int_delay[4]));
  sg13g2_dlygate4sd3_1 xdelay_int6 (.X(int_delay[6]), .A(int_delay[5]));
  sg13g2_dlygate4sd3_1 xdelay_int7 (.X(int_delay[7]), .A(int_delay[6]));
  sg13g2_dlygate4sd3_1 xdelay_int8 (.X(int_delay[8]), .A(int_delay[7]));
  sg13g2_dlygate4sd3_1 xdelay_int9 (.X(int_delayed),  .A(int_delay[8]));

  // ----------------------------------------------------------------------------
  // phi_rst to phi_int delay
  // ----------------------------------------------------------------------------
  sg13g2_dlygate4sd3_1 xdelay_rst (.X(rst_delayed), .A(phi_rst));

endmodule

`default_nettype wire
