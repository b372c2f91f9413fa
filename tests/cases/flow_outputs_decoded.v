module pulser_logic (clk,
    d,
    run,
    sample,
    code);
 input clk;
 input d;
 output run;
 output sample;
 output [1:0] code;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire \u_search.trial[0] ;
 wire _01_;
 wire _02_;

 sky130_fd_sc_hd__dfrtn_1 _10_ (.CLK_N(clk),
    .D(d),
    .RESET_B(net5),
    .Q(net1));
 sky130_fd_sc_hd__nor2_1 _16_ (.A(net1),
    .B(net2),
    .Y(_02_));
 sky130_fd_sc_hd__buf_1 output1 (.A(_02_),
    .X(run));
 sky130_fd_sc_hd__dfstp_1 _11_ (.CLK(clk),
    .D(d),
    .SET_B(net5),
    .Q(net2));
 sky130_fd_sc_hd__inv_1 _12_ (.A(net2),
    .Y(net3));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output2 (.A(net3),
    .X(sample));
 sky130_fd_sc_hd__dfrtp_1 \u_search.trial[0]$_DFF_PN0_  (.D(_01_),
    .RESET_B(net5),
    .CLK(clk),
    .Q(\u_search.trial[0] ));
 sky130_fd_sc_hd__buf_1 output3 (.A(\u_search.trial[0] ),
    .X(code[0]));
 sky130_fd_sc_hd__dfbbn_1 _13_ (.CLK_N(clk),
    .D(d),
    .RESET_B(net5),
    .SET_B(net5),
    .Q(net4),
    .Q_N());
 sky130_fd_sc_hd__conb_1 _14_ (.HI(net5),
    .LO());
 sky130_fd_sc_hd__nand2_1 _15_ (.A(net1),
    .B(net2),
    .Y(_01_));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 assign code[1] = net5;
endmodule
