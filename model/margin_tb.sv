// Read margins of one column model at the end of a read window, for a scrambled and an unscrambled column.
`timescale 1ns/1ps

module margin_tb #(
    parameter int    ROWS       = 64,
    parameter        PARAMETERS = "column_parameters.txt",
    parameter real   WINDOW_NS  = 10.0,   // RWL rising to SAE falling
    parameter int    ACCESSED   = 1
);

    localparam int BITS = $clog2(ROWS);

    logic            wbl = 1'b0;
    logic            wblb = 1'b1;
    logic [ROWS-1:0] wwl = '0;
    logic [ROWS-1:0] rwl = '0;
    logic            pch_b = 1'b0;
    logic            sae = 1'b1;
    logic            so;
    real             rbl;

    column #(.ROWS(ROWS), .PARAMETERS(PARAMETERS)) dut (
        .WBL(wbl), .WBLB(wblb), .WWL(wwl), .RWL(rwl), .PCH_B(pch_b), .SAE(sae), .SO(so), .RBL(rbl)
    );

    // flip bit of the scrambler, the XNOR of the row address
    function automatic logic flip(input int row);
        logic [31:0] address;
        address = row;
        return ~^address[BITS-1:0];
    endfunction

    task automatic write_row(input int row, input logic value);
        wbl = value;
        wblb = ~value;
        wwl[row] = 1'b1;
        #1;
        wwl[row] = 1'b0;
        #1;
    endtask

    // The unaccessed rows hold c ^ flip(row) when scrambled, with c the value that the accessed
    // row holds before scrambling, and the other value when not.
    task automatic fill(input logic value, input bit scrambled);
        logic plain;
        plain = value ^ flip(ACCESSED);
        for (int row = 0; row < ROWS; row++) begin
            if (row == ACCESSED) write_row(row, value);
            else if (scrambled) write_row(row, plain ^ flip(row));
            else write_row(row, ~value);
        end
    endtask

    task automatic read(input logic value, input bit scrambled);
        int    ones;
        real   margin_mv;
        string label;
        label = scrambled ? "scrambled" : "unscrambled";
        label = $sformatf("%s_%0d", label, value);
        fill(value, scrambled);
        ones = 0;
        for (int row = 0; row < ROWS; row++)
            if (row != ACCESSED && dut.stored[row] === 1'b1) ones++;
        pch_b = 1'b0;
        sae = 1'b1;
        #5;
        pch_b = 1'b1;
        rwl[ACCESSED] = 1'b1;
        #(WINDOW_NS);
        margin_mv = 1e3 * (value ? rbl - dut.v_trip : dut.v_trip - rbl);
        sae = 1'b0;
        rwl[ACCESSED] = 1'b0;
        #0.1;
        $display("%s_margin_mv = %.3f", label, margin_mv);
        $display("%s_rbl_v = %.5f", label, rbl);
        $display("%s_other_ones = %0d", label, ones);
        $display("%s_so = %b", label, so);
        pch_b = 1'b0;
        #5;
    endtask

    initial begin
        if (ROWS < 2 || (1 << BITS) != ROWS) $fatal(1, "margin_tb: ROWS must be a power of two");
        #1;
        read(1'b1, 1'b1);
        read(1'b0, 1'b1);
        read(1'b1, 1'b0);
        read(1'b0, 1'b0);
        $display("window_ns = %.4f", WINDOW_NS);
        $display("c_bl_ff = %.4f", 1e15 * dut.c_bl);
        $finish;
    end

endmodule
