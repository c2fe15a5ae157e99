// Modulator bench for tests/test_dsm.py: checks n_div against the expected vector after every edge of the run

`timescale 1ns / 1ps

module dsm_bench;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        run = 1'b0;
    logic [4:0]  n_int;
    logic [15:0] fraction;
    logic [4:0]  n_div;

    integer cycles;
    integer restart;
    integer value;
    integer expected;
    integer stream;
    integer vector;
    integer mismatches = 0;
    integer first_mismatch = -1;
    reg [1023:0] path;
    reg [1023:0] vector_path;

    noscal7_dsm dsm (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (run),
        .n_int    (n_int),
        .fraction (fraction),
        .n_div    (n_div)
    );

    always #2 clk = ~clk;

    // Run drops for two edges before edge `restart` of the run, so that the clear shows in the record.
    initial begin
        if (!$value$plusargs("fraction=%d", value)) $fatal(1, "no +fraction");
        fraction = value[15:0];
        if (!$value$plusargs("n_int=%d", value)) $fatal(1, "no +n_int");
        n_int = value[4:0];
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
        if (!$value$plusargs("restart=%d", restart)) restart = -1;
        if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out");
        if (!$value$plusargs("expected=%s", vector_path)) $fatal(1, "no +expected");
        stream = $fopen(path, "w");
        if (stream == 0) $fatal(1, "cannot write %0s", path);
        vector = $fopen(vector_path, "r");
        if (vector == 0) $fatal(1, "cannot read %0s", vector_path);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        run = 1'b1;
        for (integer edge_index = 0; edge_index < cycles; edge_index++) begin
            if (edge_index == restart) run = 1'b0;
            if (edge_index == restart + 2) run = 1'b1;
            @(negedge clk);
            $fdisplay(stream, "%0d", n_div);
            if ($fscanf(vector, "%d", expected) != 1) $fatal(1, "the vector ends at cycle %0d", edge_index);
            if (n_div !== expected[4:0]) begin
                if (first_mismatch < 0) begin
                    first_mismatch = edge_index;
                    $display("first mismatch at cycle %0d: n_div %0d, expected %0d", edge_index, n_div, expected);
                end
                mismatches++;
            end
        end
        if ($fscanf(vector, "%d", expected) == 1) $fatal(1, "the vector is longer than %0d cycles", cycles);
        $fclose(stream);
        $fclose(vector);
        $display("cycles %0d mismatches %0d", cycles, mismatches);
        $finish;
    end

endmodule
