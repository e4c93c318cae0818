// -----------------------------------------------------------------------------
// uart.v : UART test core with baud divider, transmitter and receiver
// -----------------------------------------------------------------------------
// Eight data bits, an optional even or odd parity bit and one stop bit.
// The divider gives a tick at sixteen times the bit rate. The receiver holds
// two bytes and counts its errors. rst is synchronous, so that the enabled
// registers map to flip-flops with enable.

// baud divider
module baud_divider (
    input         clk,
    input         rst,
    input  [15:0] divisor,
    output reg    tick
);
    reg [15:0] count;

    always @(posedge clk)
        if (rst) begin
            count <= 16'd0;
            tick <= 1'b0;
        end else if (count == divisor) begin
            count <= 16'd0;
            tick <= 1'b1;
        end else begin
            count <= count + 16'd1;
            tick <= 1'b0;
        end
endmodule

// transmitter
module uart_tx (
    input        clk,
    input        rst,
    input        tick,
    input        write,
    input  [7:0] data,
    input        parity_enable,
    input        parity_odd,
    output reg   line,
    output       busy,
    output reg [7:0] sent
);
    localparam IDLE = 3'd0, START = 3'd1, DATA = 3'd2, PARITY = 3'd3, STOP = 3'd4;
    reg [2:0] state;
    reg [7:0] held;
    reg [7:0] shift;
    reg [2:0] bit_count;
    reg [3:0] phase;
    reg       full;
    reg       parity;

    // holding register, loaded while not full
    always @(posedge clk)
        if (write && !full)
            held <= data;

    always @(posedge clk)
        if (rst)
            full <= 1'b0;
        else if (write && !full)
            full <= 1'b1;
        else if (state == IDLE && full && tick)
            full <= 1'b0;

    // sixteen ticks a bit
    always @(posedge clk)
        if (rst)
            phase <= 4'd0;
        else if (state == IDLE)
            phase <= 4'd0;
        else if (tick)
            phase <= phase + 4'd1;

    wire bit_end = tick && phase == 4'd15;
    wire take = state == IDLE && full && tick;

    always @(posedge clk)
        if (take)
            shift <= held;
        else if (state == DATA && bit_end)
            shift <= {1'b0, shift[7:1]};

    always @(posedge clk)
        if (take)
            parity <= ^held ^ parity_odd;

    always @(posedge clk)
        if (rst)
            bit_count <= 3'd0;
        else if (state == DATA && bit_end)
            bit_count <= bit_count + 3'd1;

    // state machine
    always @(posedge clk)
        if (rst)
            state <= IDLE;
        else case (state)
            IDLE:    if (take) state <= START;
            START:   if (bit_end) state <= DATA;
            DATA:    if (bit_end && bit_count == 3'd7) state <= parity_enable ? PARITY : STOP;
            PARITY:  if (bit_end) state <= STOP;
            default: if (bit_end) state <= IDLE;
        endcase

    always @(posedge clk)
        if (rst)
            line <= 1'b1;
        else case (state)
            START:   line <= 1'b0;
            DATA:    line <= shift[0];
            PARITY:  line <= parity;
            default: line <= 1'b1;
        endcase

    // bytes sent
    always @(posedge clk)
        if (rst)
            sent <= 8'd0;
        else if (state == STOP && bit_end)
            sent <= sent + 8'd1;

    assign busy = full || state != IDLE;
endmodule

// one synchroniser stage
module sync_stage (
    input      clk,
    input      d,
    output reg q
);
    always @(posedge clk)
        q <= d;
endmodule

// receiver
module uart_rx (
    input            clk,
    input            rst,
    input            tick,
    input            line,
    input            read,
    input            parity_enable,
    input            parity_odd,
    output     [7:0] data,
    output           valid,
    output reg [7:0] errors,
    output reg       frame_error,
    output reg       parity_error,
    output reg       overrun
);
    localparam IDLE = 3'd0, START = 3'd1, DATA = 3'd2, PARITY = 3'd3, STOP = 3'd4;
    wire [2:0] sync;
    reg  [2:0] state;
    reg  [7:0] shift;
    reg  [2:0] bit_count;
    reg  [3:0] phase;
    reg        parity;
    reg  [7:0] buffer [0:1];
    reg        written, taken;
    reg  [1:0] count;

    // two-stage line synchroniser
    assign sync[0] = line;
    genvar stage;
    generate
        for (stage = 0; stage < 2; stage = stage + 1) begin : synchroniser
            sync_stage cell (.clk(clk), .d(sync[stage]), .q(sync[stage + 1]));
        end
    endgenerate
    wire sampled = sync[2];

    always @(posedge clk)
        if (rst)
            phase <= 4'd0;
        else if (state == IDLE)
            phase <= 4'd0;
        else if (tick)
            phase <= phase + 4'd1;

    // mid-bit sample point
    wire middle = tick && phase == 4'd7;

    always @(posedge clk)
        if (state == DATA && middle)
            shift <= {sampled, shift[7:1]};

    always @(posedge clk)
        if (state == START)
            parity <= parity_odd;
        else if ((state == DATA || state == PARITY) && middle)
            parity <= parity ^ sampled;

    always @(posedge clk)
        if (rst)
            bit_count <= 3'd0;
        else if (state == DATA && middle)
            bit_count <= bit_count + 3'd1;

    always @(posedge clk)
        if (rst)
            state <= IDLE;
        else case (state)
            IDLE:    if (!sampled) state <= START;
            START:   if (middle) state <= sampled ? IDLE : DATA;
            DATA:    if (middle && bit_count == 3'd7) state <= parity_enable ? PARITY : STOP;
            PARITY:  if (middle) state <= STOP;
            default: if (middle) state <= IDLE;
        endcase

    wire done = state == STOP && middle;
    wire good = done && sampled && !(parity_enable && parity);
    wire push = good && count != 2'd2;
    wire pop = read && count != 2'd0;

    // two-byte buffer
    always @(posedge clk)
        if (push)
            buffer[written] <= shift;

    always @(posedge clk)
        if (rst) begin
            written <= 1'b0;
            taken <= 1'b0;
            count <= 2'd0;
        end else begin
            if (push)
                written <= !written;
            if (pop)
                taken <= !taken;
            count <= count + push - pop;
        end

    assign data = buffer[taken];
    assign valid = count != 2'd0;

    always @(posedge clk)
        if (rst) begin
            frame_error <= 1'b0;
            parity_error <= 1'b0;
            overrun <= 1'b0;
        end else if (done) begin
            frame_error <= !sampled;
            parity_error <= parity_enable && parity;
            overrun <= good && count == 2'd2;
        end

    // errors seen, saturating
    always @(posedge clk)
        if (rst)
            errors <= 8'd0;
        else if (done && !good && errors != 8'hff)
            errors <= errors + 8'd1;
endmodule

// top level
module uart (
    input         clk,
    input         rst,
    input  [15:0] divisor,
    input         parity_enable,
    input         parity_odd,
    input         write,
    input  [7:0]  tx_data,
    input         rx_line,
    input         read,
    output        tx_line,
    output        tx_busy,
    output [7:0]  tx_sent,
    output [7:0]  rx_data,
    output        rx_valid,
    output [7:0]  rx_errors,
    output        rx_frame_error,
    output        rx_parity_error,
    output        rx_overrun
);
    wire tick;

    baud_divider divider (.clk(clk), .rst(rst), .divisor(divisor), .tick(tick));
    uart_tx transmitter (.clk(clk), .rst(rst), .tick(tick), .write(write), .data(tx_data),
                         .parity_enable(parity_enable), .parity_odd(parity_odd),
                         .line(tx_line), .busy(tx_busy), .sent(tx_sent));
    uart_rx receiver (.clk(clk), .rst(rst), .tick(tick), .line(rx_line), .read(read),
                      .parity_enable(parity_enable), .parity_odd(parity_odd),
                      .data(rx_data), .valid(rx_valid), .errors(rx_errors),
                      .frame_error(rx_frame_error), .parity_error(rx_parity_error),
                      .overrun(rx_overrun));
endmodule
