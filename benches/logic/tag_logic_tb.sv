// Tag logic testbench

`timescale 1ns / 1ps

module tag_logic_tb;

    localparam int CYCLES_PER_BIT = 32;
    localparam int BITS = 64;

    logic clk_carrier = 1'b0;
    logic rst_n = 1'b0;
    logic data = 1'b0;
    logic mod;
    logic clk_bit;

    int failures = 0;
    int unknown_outputs = 0;
    int edges = 0;
    logic [BITS-1:0] pattern;
    int seed = 17;

    tag_logic dut (.*);

    always #4000 clk_carrier = ~clk_carrier;

    // Icarus reports $isunknown of a concatenation as 1, so the outputs are reduced with xor
    function automatic logic outputs_unknown();
        return (^{mod, clk_bit}) === 1'bx;
    endfunction

    // reference model: load state after the n-th edge since reset
    function automatic logic expected_mod(int edge_count);
        int bit_index;
        logic half;
        if (edge_count < CYCLES_PER_BIT) return 1'b0;
        bit_index = edge_count / CYCLES_PER_BIT - 1;
        half = (edge_count % CYCLES_PER_BIT) >= CYCLES_PER_BIT / 2;
        return pattern[bit_index] ^ half;
    endfunction

    // check every edge against the model
    always @(posedge clk_carrier) begin
        if (rst_n) begin
            edges = edges + 1;
            #100;
            if (outputs_unknown()) begin
                unknown_outputs = unknown_outputs + 1;
            end else if (edges <= CYCLES_PER_BIT * BITS) begin
                if (mod !== expected_mod(edges) || clk_bit !== ((edges % CYCLES_PER_BIT) >= CYCLES_PER_BIT / 2)) begin
                    failures = failures + 1;
                    if (failures <= 5)
                        $display("mismatch after edge %0d: mod %b clk_bit %b, expected %b", edges, mod, clk_bit,
                                 expected_mod(edges));
                end
            end
        end
    end

    // change data at mid-bit, away from the sampling edge
    always @(negedge clk_carrier) begin
        if (rst_n && edges % CYCLES_PER_BIT == CYCLES_PER_BIT / 2)
            data <= pattern[edges / CYCLES_PER_BIT];
    end

    initial begin
        pattern = {$urandom(seed), $urandom, 4'b1011};
        data = pattern[0];

        // reset test: outputs known while reset is held
        repeat (3) @(negedge clk_carrier);
        #1;
        if (outputs_unknown()) unknown_outputs = unknown_outputs + 1;
        if (mod !== 1'b0) failures = failures + 1;

        // random pattern from reset
        $display("logic bench: %0d bits from reset", BITS);
        rst_n = 1'b1;
        repeat (CYCLES_PER_BIT * BITS + 4) @(posedge clk_carrier);

        // reset in mid-frame clears the outputs and holds mod off for a bit
        @(negedge clk_carrier);
        rst_n = 1'b0;
        #1;
        if (outputs_unknown() || mod !== 1'b0 || clk_bit !== 1'b0) failures = failures + 1;
        @(negedge clk_carrier);
        edges = 0;
        rst_n = 1'b1;
        repeat (CYCLES_PER_BIT - 1) begin
            @(posedge clk_carrier);
            #200;
            if (mod !== 1'b0) failures = failures + 1;
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
