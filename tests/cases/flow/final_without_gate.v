module dw_correlator (clk, gated_clk);
 output gated_clk;
 input clk;
 sg13g2_buf_1 sg13g2_lgcp_1_replaced (.A(clk), .X(gated_clk));
 sg13g2_lgcp_1x spare (.CLK(clk), .GATE(1'b0), .GCLK());
endmodule
