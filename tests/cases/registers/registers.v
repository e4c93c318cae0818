// -----------------------------------------------------------------------------
// registers.v : register reference case, inputs from the other half
// -----------------------------------------------------------------------------
// Eight registers, two with enable and two plain for each half, each named
// by its output. Each register's data and enable come from gates of its
// own and its clock from a gate of its half's four; the partition puts
// these gates in the other half.
module registers (
    input  [7:0] data_a,
    input  [7:0] data_b,
    input  [3:0] enable_a,
    input  [3:0] enable_b,
    input  [1:0] clock_a,
    input  [1:0] clock_b,
    output reg   left_enable_0,
    output reg   left_enable_1,
    output reg   left_plain_0,
    output reg   left_plain_1,
    output reg   right_enable_0,
    output reg   right_enable_1,
    output reg   right_plain_0,
    output reg   right_plain_1
);
    // data gates, AND on even and NOR on odd bits
    wire [7:0] data = (data_a & data_b & 8'h55) | (~(data_a | data_b) & 8'haa);
    wire [3:0] enable = enable_a | enable_b;
    wire [1:0] clock = clock_a & clock_b;

    // left registers, data bits 0 to 3
    always @(posedge clock[0]) begin
        if (enable[0])
            left_enable_0 <= data[0];
        if (enable[1])
            left_enable_1 <= data[1];
        left_plain_0 <= data[2];
        left_plain_1 <= data[3];
    end

    // right registers, data bits 4 to 7
    always @(posedge clock[1]) begin
        if (enable[2])
            right_enable_0 <= data[4];
        if (enable[3])
            right_enable_1 <= data[5];
        right_plain_0 <= data[6];
        right_plain_1 <= data[7];
    end
endmodule
