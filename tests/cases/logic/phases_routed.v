module gs_phases (clk, hold, ph1, ph1e, ph2, rst_n);
 input clk;
 input hold;
 output ph1;
 output ph1e;
 output ph2;
 input rst_n;
 wire _00_;
 wire _01_;
 wire _02_;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire clknet_0_clk;
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_1 output3 (.A(net3),
    .X(ph1));
 sg13g2_buf_1 output4 (.A(net4),
    .X(ph1e));
 sg13g2_buf_1 output5 (.A(net5),
    .X(ph2));
 sg13g2_dfrbpq_1 \ph1$_DFF_PN0_  (.RESET_B(net2),
    .D(_00_),
    .Q(net3),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \ph1e$_DFF_PN0_  (.RESET_B(net2),
    .D(_01_),
    .Q(net4),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \ph2$_DFF_PN0_  (.RESET_B(net2),
    .D(_02_),
    .Q(net5),
    .CLK(clknet_0_clk));
endmodule
