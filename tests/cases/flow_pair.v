// =============================================================================
// flow_pair.v         two registers and an inverter, for the slack script
// =============================================================================

module flow_pair (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    output wire q
);

    wire first;
    wire inverted;

    sky130_fd_sc_hd__dfrtp_1 launch (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(first));
    sky130_fd_sc_hd__inv_1   middle (.A(first), .Y(inverted));
    sky130_fd_sc_hd__dfrtp_1 capture (.CLK(clk), .D(inverted), .RESET_B(rst_n), .Q(q));

endmodule
