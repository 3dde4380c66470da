// Self-checking bench of the decoder and register driving the real-number model.
`timescale 1ns / 1ps

// Icarus passes a string parameter on only as a literal, so the file is a macro (-D CELLS_FILE=...).
`ifndef CELLS_FILE
`define CELLS_FILE "tests/cases/alodac_cells_tt.txt"
`endif

module alodac_logic_tb #(
    parameter int SEED = 20260501,
    parameter int RANDOM_CODES = 2000
);

    localparam real PERIOD = 500.0;   // 2 MS/s
    localparam int NCELLS = 19;

    // DUT AND MODEL
    logic        clk = 1'b0;
    logic        rst_n;   // X until the bench asserts it, as at power-up
    logic [7:0]  d = '0;
    logic        range_hi = 1'b1;
    logic [14:0] t;
    logic [3:0]  b;
    real         ioutp, ioutn;

    alodac_decoder dut (.CLK(clk), .RST_N(rst_n), .D(d), .T(t), .B(b));

    alodac_model #(.CELLS(`CELLS_FILE)) model (
        .T(t), .B(b), .RANGE(range_hi),
        .VOUTP(0.0), .VOUTN(0.0),
        .IOUTP(ioutp), .IOUTN(ioutn)
    );

    always #(PERIOD / 2) clk = ~clk;

    // CHARACTERISATION
    // The LSB and the error bound of each range come from the model's own cell table.
    // A code's current can differ from code x LSB by at most the sum of the cells' own errors
    // against their weights, so that sum is the bound. The committed tt characterisation gives
    // 0.337 LSB in the 1.0 mA range and 0.718 LSB in the 200 uA range, against 16 LSB for a
    // unary cell and 1 LSB for B0.
    real full_scale [0:1];
    real lsb [0:1];
    real bound [0:1];

    function automatic int weight(int slot);
        return slot < 15 ? 16 : 1 << (slot - 15);
    endfunction

    task automatic cell_errors();
        for (int r = 0; r < 2; r++) begin
            full_scale[r] = 0.0;
            for (int k = 0; k < NCELLS; k++) full_scale[r] += model.current[r * NCELLS + k];
            lsb[r] = full_scale[r] / 255.0;
            if (!(lsb[r] > 0.0)) $fatal(1, "alodac_logic_tb: range %0d has no full scale", r);
            bound[r] = 0.0;
            for (int k = 0; k < NCELLS; k++) begin
                real error;
                error = model.current[r * NCELLS + k] - weight(k) * lsb[r];
                bound[r] += error < 0.0 ? -error : error;
            end
            // float rounding of 19 sums
            bound[r] += 1e-9 * full_scale[r];
        end
    endtask

    // EXPECTED OUTPUTS
    int failures = 0;
    int checks = 0;
    logic [7:0] registered = '0;   // the code that the register should hold

    function automatic logic [14:0] thermometer(logic [7:0] code);
        logic [14:0] levels;
        levels = '0;
        for (int k = 0; k < code[7:4]; k++) levels[k] = 1'b1;
        return levels;
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t: %s", $time, what);
    endtask

    task automatic check(string where);
        real expected, error;
        int r;

        checks++;
        r = range_hi ? 1 : 0;
        // Icarus keeps the first answer of $isunknown in an automatic task, so X and Z are found by reduction.
        if (^{t, b} === 1'bx) begin
            fail($sformatf("%s: T %b B %b unknown", where, t, b));
            return;
        end
        if (t !== thermometer(registered))
            fail($sformatf("%s: code %0d gives T %b, expected %b", where, registered, t, thermometer(registered)));
        if (b !== registered[3:0])
            fail($sformatf("%s: code %0d gives B %b, expected %b", where, registered, b, registered[3:0]));

        expected = registered * lsb[r];
        error = ioutp - expected;
        if (error < 0.0) error = -error;
        if (!(error <= bound[r]))
            fail($sformatf("%s: code %0d range %0d gives %g A, expected %g A within %g A",
                           where, registered, r, ioutp, expected, bound[r]));
        error = ioutp + ioutn - full_scale[r];
        if (error < 0.0) error = -error;
        if (!(error <= 1e-9 * full_scale[r]))
            fail($sformatf("%s: range %0d outputs sum to %g A, full scale %g A", where, r, ioutp + ioutn, full_scale[r]));
    endtask

    // STIMULUS
    // Inputs change a quarter period after the rising edge and are checked a quarter period
    // after the next one.
    task automatic clock_in(logic [7:0] code);
        d = code;
        @(posedge clk);
        if (rst_n) registered = code;
        #(PERIOD / 4);
        check("clocked");
    endtask

    task automatic reset_now();
        #(PERIOD / 8);
        rst_n = 1'b0;
        registered = '0;
        #1;
        check("reset asserted");
        @(posedge clk);
        #(PERIOD / 8);
        check("reset held over an edge");
        rst_n = 1'b1;
        #1;
        check("reset released");
    endtask

    logic [7:0] corner_codes [10] = '{0, 1, 15, 16, 127, 128, 239, 240, 254, 255};

    int seed = SEED;
    logic [31:0] draw;
    int resets = 0;
    int range_changes = 0;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b0;

        // the model reads its file at time 0
        #1;
        cell_errors();
        $display("LSB %g A and %g A, bound %.3f and %.3f LSB (1.0 mA and 200 uA ranges)",
                 lsb[1], lsb[0], bound[1] / lsb[1], bound[0] / lsb[0]);

        // out of reset
        #(PERIOD / 4 - 1);
        check("in reset");
        rst_n = 1'b1;
        #1;

        // every code in both ranges
        for (int r = 1; r >= 0; r--) begin
            range_hi = r;
            #1;
            for (int code = 0; code < 256; code++) clock_in(code);
        end

        // corner codes, every ordered pair, in both ranges
        for (int r = 1; r >= 0; r--) begin
            range_hi = r;
            #1;
            foreach (corner_codes[i])
                foreach (corner_codes[j]) begin
                    clock_in(corner_codes[i]);
                    clock_in(corner_codes[j]);
                end
        end

        // random codes with resets and RANGE changes in mid-stream
        for (int n = 0; n < RANDOM_CODES; n++) begin
            draw = $random(seed);
            clock_in(draw[7:0]);
            if (draw[15:10] == 0) begin
                reset_now();
                resets++;
            end
            if (draw[23:18] == 0) begin
                #(PERIOD / 8);
                range_hi = ~range_hi;
                #1;
                check("range changed");
                range_changes++;
            end
        end

        $display("%0d checks, %0d resets and %0d RANGE changes among the random codes", checks, resets, range_changes);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
