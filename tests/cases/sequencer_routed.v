module korlin_sequencer (boost,
    clk,
    en,
    fault,
    pump_en,
    ready,
    trip);
 output boost;
 input clk;
 input en;
 output fault;
 output pump_en;
 output ready;
 input trip;

 wire _00_;
 wire \count[0] ;
 wire count_0_;
 wire net1;

 // flop with a bus bit name
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.CLK(clk),
    .D(_00_),
    .RESET_B(en),
    .Q(\count[0] ));
 sky130_fd_sc_hd__inv_1 _10_ (.A(\count[0] ),
    .Y(_00_));
 sky130_fd_sc_hd__inv_1 _11_ (.A(count_0_),
    .Y(net1));
 sky130_fd_sc_hd__inv_1 _12_ (.A(trip),
    .Y());
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__dfrtp_1 _13_ (.CLK(clk),
    .D(1'b1),
    .RESET_B(en),
    .Q(ready));
 sky130_fd_sc_hd__inv_1 _14_ (.A(ready),
    .Y(boost));
 assign pump_en = net1;
 assign fault = 1'b0;
endmodule
