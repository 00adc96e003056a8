// Offset bench sequencer around cal_search
`timescale 1ps / 1ps

module offset_cosim #(
    parameter int SETTLE = 8,   // cycles before the first search
    parameter bit PRETRIM = 1   // read the pre-trim trip point through the stub first
) (
    // the first element of a bridge vector is its top bit
    input  logic [1:0]  in,   // {clk, flag}
    output logic [20:0] out   // {phase[1:0], rail[9:0], done, half, mag[4:0], sign, cal}
);
    localparam int STEP = 2;
    localparam int BITS = 10;
    localparam int RESET = 4;
    localparam int LIMIT = 200;

    typedef enum logic [2:0] {WAIT, PRE, RESTART, CALIBRATE, POST, IDLE} state_t;

    logic clk, flag;
    assign {clk, flag} = in;

    state_t state;
    logic [7:0] count;
    logic [3:0] bit_index;
    logic [1:0] step_count;
    logic [BITS-1:0] rail, trial;
    logic rst_n, stub;
    logic cal, sign, half, done;
    logic [4:0] mag;

    cal_search logic_under_test (
        .clk(clk), .rst_n(rst_n), .flag(flag),
        .cal(cal), .sign(sign), .mag(mag), .half(half), .done(done)
    );

    // stub: CAL low and code zero for the pre-trim trip point
    wire [1:0] phase = state == PRE ? 2'd1 : state == POST ? 2'd2 : 2'd0;
    assign out = {phase, rail, done, stub ? 1'b0 : half, stub ? 5'd0 : mag, stub ? 1'b0 : sign, stub ? 1'b0 : cal};

    initial begin
        state = WAIT;
        count = 0;
        bit_index = BITS - 1;
        step_count = 0;
        rail = 10'd512;
        trial = 10'd512;
        rst_n = 1'b0;
        stub = PRETRIM;
    end

    // search the rail code by bisection, one bit every STEP cycles
    // FLAG seen at an edge is the decision of the edge before, taken on the new code
    task automatic search_step(output logic finished);
        finished = 1'b0;
        if (step_count == STEP - 1) begin
            step_count = 0;
            if (!flag) trial[bit_index] = 1'b0;
            if (bit_index == 0) begin
                finished = 1'b1;
            end else begin
                bit_index = bit_index - 1;
                trial[bit_index] = 1'b1;
            end
        end else begin
            step_count = step_count + 1;
        end
    endtask

    logic finished;
    always @(posedge clk) begin
        count <= count + 1;
        case (state)
            WAIT: if (count == SETTLE && !PRETRIM) begin
                state <= RESTART;
                count <= 0;
            end else if (count == SETTLE) begin
                state <= PRE;
                bit_index = BITS - 1;
                trial = 10'd1 << (BITS - 1);
                step_count = 0;
            end
            PRE: begin
                search_step(finished);
                if (finished) begin
                    state <= RESTART;
                    count <= 0;
                end
            end
            RESTART: begin
                stub = 1'b0;
                if (count == RESET) begin
                    rst_n = 1'b1;
                    state <= CALIBRATE;
                    count <= 0;
                end
            end
            CALIBRATE: if (done && count > RESET) begin
                state <= POST;
                bit_index = BITS - 1;
                trial = 10'd1 << (BITS - 1);
                step_count = 0;
            end else if (count == LIMIT) begin
                state <= IDLE;
            end
            POST: begin
                search_step(finished);
                if (finished) state <= IDLE;
            end
            default: ;
        endcase
    end

    // launch the rail code on the falling edge, as the logic launches its code
    always @(negedge clk) rail <= trial;
endmodule
