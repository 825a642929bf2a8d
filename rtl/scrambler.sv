// Column scrambler that inverts written and read data when the XNOR of the row address is 1.
module scrambler (
    input               CLK,
    input               RST_N,
    input               CE,
    input               WE,
    input        [3:0]  A,
    input        [15:0] D,
    input        [15:0] SO,     // sense buffer outputs
    output       [3:0]  a_q,
    output       [15:0] wd,
    output              rd,
    output              wr,
    output       [15:0] Q
);

    logic        flip;
    logic        do_rd, do_wr;
    logic [3:0]  a_r;
    logic [15:0] wd_r;
    logic        rd_r, wr_r, flip_rd_r;

    // address parity and requests
    assign flip  = ~^A;
    assign do_rd = CE & ~WE;
    assign do_wr = CE & WE;

    // registers
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            a_r       <= '0;
            rd_r      <= 1'b0;
            wr_r      <= 1'b0;
            wd_r      <= '0;
            flip_rd_r <= 1'b0;
        end else begin
            a_r  <= A;
            rd_r <= do_rd;
            wr_r <= do_wr;
            if (do_wr) wd_r <= D ^ {16{flip}};
            if (do_rd) flip_rd_r <= flip;
        end
    end

    // outputs
    assign a_q = a_r;
    assign wd  = wd_r;
    assign rd  = rd_r;
    assign wr  = wr_r;
    assign Q   = SO ^ {16{flip_rd_r}};

endmodule
