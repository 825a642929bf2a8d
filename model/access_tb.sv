// Times the column model's read of row 1 over 64 rows, storing 0 under 63 ones and then 1 under 63 zeros.
`timescale 1ns/1ps

module access_tb;

    localparam int  ROWS     = 64;
    localparam int  ACCESSED = 1;
    localparam real LIMIT_NS = 5000.0;    // a read still open after this has failed

    logic            WBL = 1'b0, WBLB = 1'b1;
    logic [ROWS-1:0] WWL = '0;
    logic [ROWS-1:0] RWL = '0;
    logic            PCH_B = 1'b0;        // precharged, latch open, as in reset
    logic            SAE = 1'b1;
    logic            SO;
    real             RBL;
    real             zero_ns, one_ns, unused_ns;

    column #(.ROWS(ROWS), .PARAMETERS("column_parameters.txt")) dut (.*);

    // Row ACCESSED holds the complement of every other row.
    task automatic store(input logic other);
        for (int row = 0; row < ROWS; row++) begin
            WBL  = (row == ACCESSED) ? ~other : other;
            WBLB = ~WBL;
            #1 WWL[row] = 1'b1;
            #1 WWL[row] = 1'b0;
        end
    endtask

    // RWL, SAE and PCH_B switch together at RWL 50%, as the transistor timer sets them.
    // A stored 0 is read once RBL is below the trip point, since SO may still hold a 0 from the last
    // read. The read is held for both buffer delays after that, so no SO event is pending at the close.
    task automatic read(input int row, input logic value, output real delay_ns);
        real start;
        start = $realtime;
        RWL[row] = 1'b1;
        SAE      = 1'b1;
        PCH_B    = 1'b1;
        fork
            begin
                wait (value === 1'b1 || RBL < dut.v_trip);
                wait (SO === value);
            end
            #(LIMIT_NS);
        join_any
        disable fork;
        if (SO !== value) $fatal(1, "access_tb: row %0d did not read %b within %0.0f ns", row, value, LIMIT_NS);
        delay_ns = $realtime - start;
        #(dut.t_buf_fall + dut.t_buf_rise + 1.0);
        if (SO !== value) $fatal(1, "access_tb: row %0d did not hold %b", row, value);
        SAE = 1'b0;
        RWL[row] = 1'b0;
        #1 PCH_B = 1'b0;
        #5;
    endtask

    task automatic timed_read(input logic value, output real delay_ns);
        if (SO !== ~value) $fatal(1, "access_tb: SO is %b before a timed read of %b", SO, value);
        read(ACCESSED, value, delay_ns);
    endtask

    initial begin
        #10;

        // STORED 0 UNDER 63 ONES
        store(1'b1);
        read(0, 1'b1, unused_ns);
        timed_read(1'b0, zero_ns);

        // STORED 1 UNDER 63 ZEROS
        store(1'b0);
        read(0, 1'b0, unused_ns);
        timed_read(1'b1, one_ns);

        $display("rwl_so_zero_ns = %.6f", zero_ns);
        $display("rwl_so_one_ns = %.6f", one_ns);
        $finish;
    end

endmodule
