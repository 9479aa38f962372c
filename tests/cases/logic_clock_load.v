// Hand-written netlist for the SPICE writer test
module tiny(clk, enable, data, q, gated);
  input clk;
  wire clk;
  input enable;
  wire enable;
  input [1:0] data;
  wire [1:0] data;
  output [1:0] q;
  wire [1:0] q;
  output gated;
  wire gated;
  wire gclk;
  wire gclk_copy;
  wire \held[0] ;
  wire high;
  wire select_n;
  sg13g2_lgcp_1 gate (
    .GATE(enable),
    .GCLK(gclk),
    .CLK(clk)
  );
  sg13g2_dfrbpq_1 \flop[0]  (
    .RESET_B(high),
    .D(data[1]),
    .Q(\held[0] ),
    .CLK(gclk)
  );
  sg13g2_tiehi tie (
    .L_HI(high)
  );
  sg13g2_nand2b_1 select (
    .B(data[0]),
    .Y(select_n),
    .A_N(\held[0] )
  );
  sg13g2_a21oi_1 combine (.B1(enable), .A2(select_n), .A1(data[1]), .Y(q[1]));
  sg13g2_inv_2 clkload0 (.A(gclk));
  sg13g2_buf_4 drive (.X(q[0]), .A(gclk_copy));
  assign gated = gclk;
  assign gclk_copy = gclk;
endmodule
