module sequencer (clk, d, q);
 input clk;
 input d;
 output q;

 wire clk_leaf;
 wire q_int;
 wire carry;

 sky130_fd_sc_hd__clkbuf_1 leaf (.A(clk),
    .X(clk_leaf));
 sky130_fd_sc_hd__dfxtp_1 flop (.CLK(clk_leaf),
    .D(d),
    .Q(q_int));
 sky130_fd_sc_hd__buf_1 drive (.A(q_int),
    .X(q));
 sky130_fd_sc_hd__ha_1 spare (.A(d),
    .B(q_int),
    .COUT(carry));
endmodule
