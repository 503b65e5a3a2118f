module aer_handshake ();
 sky130_fd_sc_hd__dfrtp_1 \ack_sync[0]$_DFF_PN0_  (.D(net1),
    .Q(\ack_sync[0] ),
    .RESET_B(net6),
    .CLK(clknet_1_0__leaf_gated_clk));
 sky130_fd_sc_hd__dfrtp_1 \ack_sync[1]$_DFF_PN0_  (.D(\ack_sync[0] ),
    .Q(\ack_sync[1] ),
    .RESET_B(net6),
    .CLK(clknet_1_0__leaf_gated_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_gated_clk (.A(gated_clk),
    .X(clknet_0_gated_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_0__f_gated_clk (.A(clknet_0_gated_clk),
    .X(clknet_1_0__leaf_gated_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_1__f_gated_clk (.A(clknet_0_gated_clk),
    .X(clknet_1_1__leaf_gated_clk));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_1_0__leaf_gated_clk));
 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(clock_enable),
    .GCLK(gated_clk),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFFE_PN0P_  (.D(_07_),
    .Q(\count[0] ),
    .RESET_B(net6),
    .CLK(clknet_1_0__leaf_gated_clk));
 sky130_fd_sc_hd__dfrtp_1 \count[1]$_DFFE_PN0P_  (.D(_14_),
    .Q(\count[1] ),
    .RESET_B(net6),
    .CLK(clknet_1_0__leaf_gated_clk));
 sky130_fd_sc_hd__dfrtp_1 \count[2]$_DFFE_PN0P_  (.D(_13_),
    .Q(\count[2] ),
    .RESET_B(net6),
    .CLK(clknet_1_0__leaf_gated_clk));
 sky130_fd_sc_hd__dfrtp_1 \count[3]$_DFFE_PN0P_  (.D(_12_),
    .Q(\count[3] ),
    .RESET_B(net6),
    .CLK(clknet_1_1__leaf_gated_clk));
 sky130_fd_sc_hd__dfrtp_1 \req$_DFFE_PN0P_  (.D(_08_),
    .Q(net4),
    .RESET_B(net6),
    .CLK(clknet_1_1__leaf_gated_clk));
 sky130_fd_sc_hd__dfstp_1 \reset$_DFFE_PN1P_  (.D(_09_),
    .Q(net5),
    .SET_B(net6),
    .CLK(clknet_1_1__leaf_gated_clk));
 sky130_fd_sc_hd__dfrtp_1 \reset_sync[0]$_DFF_PN0_  (.D(net),
    .Q(\reset_sync[0] ),
    .RESET_B(net2),
    .CLK(clknet_1_0__leaf_gated_clk));
 sky130_fd_sc_hd__dfrtp_1 \reset_sync[1]$_DFF_PN0_  (.D(\reset_sync[0] ),
    .Q(\reset_sync[1] ),
    .RESET_B(net2),
    .CLK(clknet_1_0__leaf_gated_clk));
 sky130_fd_sc_hd__dfrtp_1 \spike_sync[0]$_DFF_PN0_  (.D(net3),
    .Q(\spike_sync[0] ),
    .RESET_B(net6),
    .CLK(clknet_1_1__leaf_gated_clk));
 sky130_fd_sc_hd__dfrtp_1 \spike_sync[1]$_DFF_PN0_  (.D(\spike_sync[0] ),
    .Q(\spike_sync[1] ),
    .RESET_B(net6),
    .CLK(clknet_1_1__leaf_gated_clk));
 sky130_fd_sc_hd__dfstp_1 \state[0]$_DFFE_PN1P_  (.D(_10_),
    .Q(\state[0] ),
    .SET_B(net6),
    .CLK(clknet_1_1__leaf_gated_clk));
 sky130_fd_sc_hd__dfstp_1 \state[1]$_DFFE_PN1P_  (.D(_11_),
    .Q(\state[1] ),
    .SET_B(net6),
    .CLK(clknet_1_1__leaf_gated_clk));
endmodule
