// rom_ctrl: address and mode registers of the kousa read path, with the reset synchroniser.
// RST_N asserts at once and is released through two flops on the falling CLK edge, so the
// registers and the analog start flop leave reset one CLK low phase before the first rising
// edge (half a period at 50% duty).
// The five registers are kit flops instantiated by name, because the row decoder takes its
// complement lines straight from Q_N and synthesis would otherwise add inverters there.
`timescale 1ns / 1ps

module rom_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [3:0] A,
    input  logic       SPEED,
    output logic [3:0] ADDR,
    output logic [3:0] ADDR_N,
    output logic       FAST,
    output logic       RESET_N
);

    // reset synchroniser
    logic [1:0] sync_q;

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) sync_q <= 2'b00;
        else        sync_q <= {sync_q[0], 1'b1};
    end

    assign RESET_N = sync_q[1];

    // address and mode registers
    logic [4:0] d, q, q_n;

    assign d = {SPEED, A};

    for (genvar i = 0; i < 5; i++) begin : g_reg
        sg13g2_dfrbp_1 u_reg (
            .CLK     (CLK),
            .D       (d[i]),
            .RESET_B (RESET_N),
            .Q       (q[i]),
            .Q_N     (q_n[i])
        );
    end

    assign ADDR   = q[3:0];
    assign ADDR_N = q_n[3:0];
    assign FAST   = q[4];

endmodule
