// Thermometer decoder and output register of the Alodac DAC.
module alodac_decoder (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [7:0]  D,
    output logic [14:0] T,   // unary cells, T[k] = (D[7:4] > k)
    output logic [3:0]  B    // binary cells
);

    // THERMOMETER
    logic [14:0] thermometer;

    always_comb begin
        for (int k = 0; k < 15; k++)
            thermometer[k] = (D[7:4] > k);
    end

    // REGISTER
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            T <= '0;
            B <= '0;
        end else begin
            T <= thermometer;
            B <= D[3:0];
        end
    end

endmodule
