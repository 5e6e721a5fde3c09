module mixed_storage (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       enable,
    input  wire [1:0] d,
    output reg  [1:0] q_reset,
    output reg  [1:0] q_plain,
    output reg        q_latch,
    output wire       clk_out
);
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q_reset <= 2'b0;
        else
            q_reset <= d;

    always @(posedge clk)
        q_plain <= d;

    always @*
        if (enable)
            q_latch = d[0];

    sky130_fd_sc_hd__clkbuf_4 repeater (.A(clk), .X(clk_out));
endmodule
