// Reset test of the decoder and register: no output may be unknown after reset.
`timescale 1ns / 1ps

module alodac_reset_tb;

    localparam real PERIOD = 500.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic [7:0]  d = 8'hA5;
    logic [14:0] t;
    logic [3:0]  b;

    alodac_decoder dut (.CLK(clk), .RST_N(rst_n), .D(d), .T(t), .B(b));

    int unknowns = 0;

    // Icarus keeps the first answer of $isunknown in an automatic task, so each bit is compared.
    task automatic count(string where);
        for (int k = 0; k < 15; k++)
            if (t[k] !== 1'b0 && t[k] !== 1'b1) begin
                unknowns++;
                $display("UNKNOWN %s: T[%0d] = %b", where, k, t[k]);
            end
        for (int k = 0; k < 4; k++)
            if (b[k] !== 1'b0 && b[k] !== 1'b1) begin
                unknowns++;
                $display("UNKNOWN %s: B[%0d] = %b", where, k, b[k]);
            end
    endtask

    task automatic edges(int n);
        repeat (n) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
    endtask

    initial begin
        // power-up: the register holds X until RST_N falls, with no clock edge
        #10;
        rst_n = 1'b0;
        #1;
        count("reset with no clock edge");

        // clocked in reset, then released before the first edge
        edges(3);
        count("reset over clock edges");
        #(PERIOD / 4) rst_n = 1'b1;
        #1;
        count("released before an edge");
        edges(1);
        count("first code after release");

        // reset must override unknown data and a clock left at X
        d = 'x;
        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        count("reset with unknown data");
        clk = 1'bx;
        #(PERIOD / 4);
        count("reset with unknown clock");
        clk = 1'b0;

        // released with known data again
        d = 8'd200;
        #(PERIOD / 4) rst_n = 1'b1;
        edges(2);
        count("clocked after a second reset");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
