// Flop-to-flop path of the timing proof: eight clkinv_4 between two dfrtp_1

module chain (
    input  wire CLK,
    input  wire RESET_B,
    input  wire D,
    output wire Q
);

    wire n0, n1, n2, n3, n4, n5, n6, n7, n8;

    sky130_fd_sc_hd__dfrtp_1 launch (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(n0));

    sky130_fd_sc_hd__clkinv_4 stage1 (.A(n0), .Y(n1));
    sky130_fd_sc_hd__clkinv_4 stage2 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__clkinv_4 stage3 (.A(n2), .Y(n3));
    sky130_fd_sc_hd__clkinv_4 stage4 (.A(n3), .Y(n4));
    sky130_fd_sc_hd__clkinv_4 stage5 (.A(n4), .Y(n5));
    sky130_fd_sc_hd__clkinv_4 stage6 (.A(n5), .Y(n6));
    sky130_fd_sc_hd__clkinv_4 stage7 (.A(n6), .Y(n7));
    sky130_fd_sc_hd__clkinv_4 stage8 (.A(n7), .Y(n8));

    sky130_fd_sc_hd__dfrtp_1 capture (.CLK(CLK), .D(n8), .RESET_B(RESET_B), .Q(Q));

endmodule
