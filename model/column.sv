// Real-number model of one read column: bit cells written through WWL, and RBL integrated from its precharged level.
`timescale 1ns/1ps

module column #(
    parameter int    ROWS       = 16,
    parameter        PARAMETERS = "column_parameters.txt",  // written by model/characterise.py; untyped, as Icarus passes no string parameter on
    parameter real   STEP_NS    = 0.001                     // integration step
) (
    input  logic            WBL,
    input  logic            WBLB,
    input  logic [ROWS-1:0] WWL,
    input  logic [ROWS-1:0] RWL,
    input  logic            PCH_B,
    input  logic            SAE,
    output logic            SO,
    output real             RBL
);

    localparam int MAX_POINTS = 1024;

    // PARAMETERS
    real vdd;
    real c_fixed;          // precharge, sense input and the column's own wire, F
    real c_row;            // one read port and its share of wire, F
    real v_trip;           // sense buffer trip point, V
    real t_buf_fall;       // RBL through v_trip to SO 50%, falling, ns
    real t_buf_rise;       // SAE 50% to SO 50% on a precharged RBL, ns
    int  points;
    real table_v [0:MAX_POINTS-1];
    real current [0:4][0:MAX_POINTS-1];     // A, at each table_v

    // current columns
    localparam int READ_ZERO     = 0;       // accessed cell storing 0
    localparam int READ_ONE      = 1;       // accessed cell storing 1
    localparam int LEAK_ZERO     = 2;       // unaccessed cell storing 0
    localparam int LEAK_ONE      = 3;       // unaccessed cell storing 1
    localparam int PRECHARGE_OFF = 4;       // off precharge device, into RBL

    real c_bl;

    // Lines starting with '#' are comments.
    function automatic string next_line(input int fd);
        string line;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            if (line.len() > 1 && line[0] != "#") return line;
        end
        $fatal(1, "column: %s ends early", PARAMETERS);
        return "";
    endfunction

    function automatic real read_real(input int fd, input string key);
        string line, found;
        real   value;
        line = next_line(fd);
        if ($sscanf(line, "%s %f", found, value) != 2 || found != key)
            $fatal(1, "column: %s: expected '%s' and a number, found '%s'", PARAMETERS, key, line);
        return value;
    endfunction

    initial begin : load
        int    fd;
        int    k;
        string line;
        real   v, read_zero_a, read_one_a, leak_zero_a, leak_one_a, precharge_a;
        fd = $fopen(PARAMETERS, "r");
        if (fd == 0) $fatal(1, "column: cannot open %s", PARAMETERS);
        vdd        = read_real(fd, "vdd");
        c_fixed    = read_real(fd, "c_fixed");
        c_row      = read_real(fd, "c_row");
        v_trip     = read_real(fd, "v_trip");
        t_buf_fall = read_real(fd, "t_buf_fall");
        t_buf_rise = read_real(fd, "t_buf_rise");
        points     = int'(read_real(fd, "points"));
        if (points < 2 || points > MAX_POINTS)
            $fatal(1, "column: %s: %0d table points, 2 to %0d allowed", PARAMETERS, points, MAX_POINTS);
        for (k = 0; k < points; k++) begin
            line = next_line(fd);
            if ($sscanf(line, "%f %f %f %f %f %f", v, read_zero_a, read_one_a, leak_zero_a,
                        leak_one_a, precharge_a) != 6)
                $fatal(1, "column: %s: table row %0d is short", PARAMETERS, k);
            if (k > 0 && v <= table_v[k-1])
                $fatal(1, "column: %s: table voltages must rise", PARAMETERS);
            table_v[k]                = v;
            current[READ_ZERO][k]     = read_zero_a;
            current[READ_ONE][k]      = read_one_a;
            current[LEAK_ZERO][k]     = leak_zero_a;
            current[LEAK_ONE][k]      = leak_one_a;
            current[PRECHARGE_OFF][k] = precharge_a;
        end
        $fclose(fd);
        c_bl = c_fixed + ROWS * c_row;
        if (c_bl <= 0.0) $fatal(1, "column: %s: bitline capacitance is not positive", PARAMETERS);
    end

    // piecewise-linear look-up, held flat beyond the table
    function automatic real lookup(input real v, input int column);
        int k;
        if (v <= table_v[0]) return current[column][0];
        if (v >= table_v[points-1]) return current[column][points-1];
        k = 0;
        while (table_v[k+1] < v) k++;
        return current[column][k] + (current[column][k+1] - current[column][k]) * (v - table_v[k])
             / (table_v[k+1] - table_v[k]);
    endfunction

    // BIT CELLS
    // A write stores WBL while WWL is high. Equal bitlines or an unknown word line leave the cell unknown.
    logic [ROWS-1:0] stored;

    for (genvar row = 0; row < ROWS; row++) begin : rows
        initial stored[row] = 1'bx;
        always @(WWL[row] or WBL or WBLB) begin
            if (WWL[row] === 1'b1)
                stored[row] = (WBL === ~WBLB) ? WBL : 1'bx;
            else if (WWL[row] !== 1'b0)
                stored[row] = 1'bx;
        end
    end

    // ROW COUNTS
    // Recounted on every change, so the integration step costs the same for 16 or 1024 rows.
    int read_zero, read_one, read_unknown, leak_zero, leak_one, leak_unknown;

    always @(stored or RWL) begin : count
        int row;
        read_zero = 0; read_one = 0; read_unknown = 0;
        leak_zero = 0; leak_one = 0; leak_unknown = 0;
        for (row = 0; row < ROWS; row++) begin
            if (RWL[row] === 1'b0) begin
                if (stored[row] === 1'b0) leak_zero++;
                else if (stored[row] === 1'b1) leak_one++;
                else leak_unknown++;
            end else begin
                if (stored[row] === 1'b0 && RWL[row] === 1'b1) read_zero++;
                else if (stored[row] === 1'b1 && RWL[row] === 1'b1) read_one++;
                else read_unknown++;
            end
        end
    end

    // READ BITLINE
    // An unknown unaccessed cell is taken as the leakier stored 0. An unknown accessed cell makes the read unknown.
    function automatic real discharge(input real v);
        return read_zero * lookup(v, READ_ZERO) + read_one * lookup(v, READ_ONE)
             + (leak_zero + leak_unknown) * lookup(v, LEAK_ZERO) + leak_one * lookup(v, LEAK_ONE)
             - lookup(v, PRECHARGE_OFF);
    endfunction

    // The precharge restores RBL at once. The model starts each read from a full bitline.
    initial RBL = 0.0;
    always begin : integrate
        real v;
        if (PCH_B !== 1'b1) begin
            #0 RBL = vdd;
            @(PCH_B);
        end else begin
            #(STEP_NS);
            if (PCH_B === 1'b1) begin
                v = RBL - discharge(RBL) * STEP_NS * 1e-9 / c_bl;
                RBL = (v < 0.0) ? 0.0 : (v > vdd ? vdd : v);
            end
        end
    end

    // SENSE BUFFER
    // Transparent while SAE is high. SO follows the trip comparison a buffer delay later.
    logic above;
    always @(RBL) above = (RBL > v_trip);

    always @(above or SAE or read_unknown) begin
        if (SAE === 1'b1) begin
            if (read_unknown != 0) SO <= 1'bx;
            else if (above) SO <= #(t_buf_rise) 1'b1;
            else SO <= #(t_buf_fall) 1'b0;
        end else if (SAE !== 1'b0) begin
            SO <= 1'bx;
        end
    end

endmodule
