// Tag logic

module tag_logic (
    input  logic clk_carrier,
    input  logic rst_n,
    input  logic data,
    output logic mod,
    output logic clk_bit
);

    logic [4:0] count;
    logic       bit_value;
    logic       started;

    logic       boundary;
    logic [4:0] count_next;
    logic       bit_next;
    logic       started_next;

    // next state at each carrier edge
    assign boundary     = (count == 5'd31);
    assign count_next   = count + 5'd1;
    assign bit_next     = boundary ? data : bit_value;
    assign started_next = started | boundary;

    // a '1' is load on in the first half of the bit, because the first half has count[4] low
    always_ff @(posedge clk_carrier or negedge rst_n) begin
        if (!rst_n) begin
            count     <= 5'd0;
            bit_value <= 1'b0;
            started   <= 1'b0;
            mod       <= 1'b0;
        end else begin
            count     <= count_next;
            bit_value <= bit_next;
            started   <= started_next;
            mod       <= started_next & (bit_next ^ count_next[4]);
        end
    end

    assign clk_bit = count[4];

endmodule
