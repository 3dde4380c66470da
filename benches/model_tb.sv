// Every code of both ranges through the model into 1.8 kOhm loads.
module alodac_model_tb #(
    parameter real LOAD = 1800.0,        // ohms on each output
    parameter real SETTLED = 1e-12       // volts between two passes
);

    logic [14:0] T;
    logic [3:0]  B;
    logic        RANGE;
    real         VOUTP, VOUTN, IOUTP, IOUTN;

    alodac_model dut (
        .T(T), .B(B), .RANGE(RANGE),
        .VOUTP(VOUTP), .VOUTN(VOUTN), .IOUTP(IOUTP), .IOUTN(IOUTN)
    );

    // The model reads alodac_cells.txt from the working folder, because Icarus
    // can't hand it a file name from a parameter here.
    initial begin : sweep
        real nextp, nextn;
        int pass;

        T = '0;
        B = '0;
        RANGE = 1'b1;
        VOUTP = 0.0;
        VOUTN = 0.0;
        #1;

        // OUTPUT VOLTAGES
        // The outputs feed back through lambda, so each code is solved by
        // passes until the load voltages stop moving.
        for (int r = 1; r >= 0; r--) begin
            for (int code = 0; code < 256; code++) begin
                RANGE = r[0];
                for (int k = 0; k < 15; k++) T[k] = (code >> 4) > k;
                B = code[3:0];
                for (pass = 0; pass < 50; pass++) begin
                    #1;
                    nextp = IOUTP * LOAD;
                    nextn = IOUTN * LOAD;
                    if (pass > 0 && (nextp - VOUTP) < SETTLED && (VOUTP - nextp) < SETTLED
                        && (nextn - VOUTN) < SETTLED && (VOUTN - nextn) < SETTLED) break;
                    VOUTP = nextp;
                    VOUTN = nextn;
                end
                if (pass == 50) $fatal(1, "alodac_model_tb: code %0d range %0d did not settle", code, r);
                $display("%0d %0d %.15e %.15e %.15e", r, code, IOUTP, IOUTN, VOUTP);
            end
        end
        $finish;
    end

endmodule
