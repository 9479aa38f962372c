// Hand-written routed netlist for the driver path count
module walspar_ctrl (clk, rst_n, din, repair, pre_n, wle, sae, wde, shift, a, d);
 input clk;
 input rst_n;
 input din;
 input repair;
 output pre_n;
 output wle;
 output sae;
 output [1:0] wde;
 output shift;
 output [1:0] a;
 output d;

 wire address_clock;
 wire data_clock;
 wire clknet_0_data_clock;
 wire clknet_1_data_clock;
 wire state_clock;
 wire enable;
 wire phase;
 wire phase_n;
 wire data;
 wire \address[0] ;
 wire \address[1] ;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;

 sg13g2_lgcp_1 address_clock_gate (.CLK(clk),
    .GATE(enable),
    .GCLK(address_clock));
 sg13g2_lgcp_1 data_clock_gate (.CLK(clk),
    .GATE(enable),
    .GCLK(data_clock));
 sg13g2_buf_4 clkbuf_0_data_clock (.A(data_clock),
    .X(clknet_0_data_clock));
 sg13g2_buf_4 clkbuf_1_data_clock (.A(clknet_0_data_clock),
    .X(clknet_1_data_clock));
 sg13g2_inv_1 clkload0 (.A(clknet_1_data_clock));
 sg13g2_lgcp_1 state_clock_gate (.CLK(clk),
    .GATE(enable),
    .GCLK(state_clock));
 sg13g2_buf_1 input1 (.A(rst_n),
    .X(net1));
 sg13g2_dlygate4sd3_1 hold5 (.A(din),
    .X(net2));
 sg13g2_buf_1 input2 (.A(net2),
    .X(net3));
 sg13g2_dfrbpq_1 \phase$_DFF_PN0_  (.RESET_B(net1),
    .D(net3),
    .Q(phase),
    .CLK(state_clock));
 sg13g2_dfrbpq_1 \data$_DFF_PN0_  (.RESET_B(net1),
    .D(net3),
    .Q(data),
    .CLK(clknet_1_data_clock));
 sg13g2_dfrbpq_1 \address[0]$_DFF_PN0_  (.RESET_B(net1),
    .D(phase),
    .Q(\address[0] ),
    .CLK(address_clock));
 sg13g2_dfrbpq_1 \address[1]$_DFF_PN0_  (.RESET_B(net1),
    .D(\address[0] ),
    .Q(\address[1] ),
    .CLK(address_clock));
 sg13g2_nand2_1 _011_ (.A(phase),
    .B(net1),
    .Y(enable));
 sg13g2_inv_1 _010_ (.A(phase),
    .Y(phase_n));
 sg13g2_buf_4 wle_driver (.A(phase),
    .X(wle));
 sg13g2_buf_8 sae_driver (.A(phase_n),
    .X(sae));
 sg13g2_buf_8 pre_n_driver (.A(phase),
    .X(pre_n));
 sg13g2_buf_4 \g_address[0].driver  (.A(\address[0] ),
    .X(a[0]));
 sg13g2_buf_4 \g_address[1].driver  (.A(\address[1] ),
    .X(a[1]));
 sg13g2_buf_1 input3 (.A(repair),
    .X(net4));
 sg13g2_buf_1 rebuffer9 (.A(net4),
    .X(net5));
 sg13g2_and2_1 \g_wde[0].driver  (.A(phase),
    .B(net5),
    .X(wde[0]));
 sg13g2_and2_1 \g_wde[1].driver  (.A(phase),
    .B(net4),
    .X(wde[1]));
 sg13g2_dlygate4sd3_1 hold7 (.A(\address[1] ),
    .X(net6));
 sg13g2_buf_1 shift_driver (.A(net6),
    .X(shift));
 sg13g2_buf_1 data_driver (.A(data),
    .X(d));
endmodule
