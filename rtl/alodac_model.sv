// Real-number model of the Alodac current cells and their output switches.
module alodac_model #(
    parameter string CELLS = "alodac_cells.txt"   // characterisation of one corner and sample
) (
    input  logic [14:0] T,
    input  logic [3:0]  B,
    input  logic        RANGE,   // 1 for 1.0 mA, 0 for 200 uA
    input  real         VOUTP,
    input  real         VOUTN,
    output real         IOUTP,
    output real         IOUTN
);

    localparam int NCELLS = 19;   // T0..T14, then B0..B3

    // CELL TABLE
    // Entry r * NCELLS + k holds cell k in range r: its current at 0 V out and its relative slope a volt.
    real current [0:2*NCELLS-1];
    real lambda [0:2*NCELLS-1];
    bit  seen [0:2*NCELLS-1];
    event loaded;

    initial begin : read_cells
        int fd, fields, range_bit, slot, lines;
        real amps, slope;
        string line;

        fd = $fopen(CELLS, "r");
        if (fd == 0) $fatal(1, "alodac_model: can't open %s", CELLS);
        lines = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            lines++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%d %d %e %e", range_bit, slot, amps, slope);
            if (fields != 4 || range_bit < 0 || range_bit > 1 || slot < 0 || slot >= NCELLS)
                $fatal(1, "alodac_model: %s line %0d is not 'range cell current lambda'", CELLS, lines);
            if (!(amps > 0.0) || slope != slope)
                $fatal(1, "alodac_model: %s line %0d has no usable current", CELLS, lines);
            current[range_bit * NCELLS + slot] = amps;
            lambda[range_bit * NCELLS + slot] = slope;
            seen[range_bit * NCELLS + slot] = 1'b1;
        end
        $fclose(fd);
        for (int r = 0; r < 2; r++)
            for (int k = 0; k < NCELLS; k++)
                if (!seen[r * NCELLS + k]) $fatal(1, "alodac_model: %s has no cell %0d in range %0d", CELLS, k, r);
        -> loaded;
    end

    // STEERING
    // I_k (1 + lambda_k V) into the output that the cell's switch selects
    always @(T or B or RANGE or VOUTP or VOUTN or loaded) begin
        logic [NCELLS-1:0] steer;
        int base;

        steer = {B, T};
        base = RANGE ? NCELLS : 0;
        IOUTP = 0.0;
        IOUTN = 0.0;
        for (int k = 0; k < NCELLS; k++) begin
            if (steer[k]) IOUTP += current[base + k] * (1.0 + lambda[base + k] * VOUTP);
            else          IOUTN += current[base + k] * (1.0 + lambda[base + k] * VOUTN);
        end
    end

endmodule
