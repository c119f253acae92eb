/* a few kit cells in the form the flow writes */
module ctrl_small (clk,
    q,
    qb);
 input clk;
 output q;
 output qb;

 wire \u_div.count[0] ;
 wire _0_;
 wire tie;

 sky130_fd_sc_hd__inv_1 _1_ (.A(\u_div.count[0] ),
    .Y(_0_));
 sky130_fd_sc_hd__dfrtn_1 \u_div.count[0]$_DFF_NP0_ (.CLK_N(clk),
    .D(_0_),
    .RESET_B(tie),
    .Q(\u_div.count[0] ));
 sky130_fd_sc_hd__conb_1 _2_ (.HI(tie));
 sky130_fd_sc_hd__nor2_1 \u_ph.u_nor1 (.A(\u_div.count[0] ),
    .B(clk),
    .Y(q));
 sky130_fd_sc_hd__inv_1 _3_ (.A(q),
    .Y(qb));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
