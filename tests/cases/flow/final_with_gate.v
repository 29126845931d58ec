module dw_correlator (clk);
 input clk;
 wire gated_clk;
 sg13g2_lgcp_1 \gate.gate_cell  (.CLK(clk),
    .GATE(1'b1),
    .GCLK(gated_clk));
endmodule
