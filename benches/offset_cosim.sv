// Offset bench sequencer around cal_search
// 10 ps resolution, as cal_search
`timescale 1ns / 10ps

module offset_cosim #(
    parameter int SETTLE = 8,   // cycles in reset before calibration starts
    parameter bit PRETRIM = 1,  // read the pre-trim trip point through the stub after the residual
    parameter int FOLLOW = 0    // cycles the rail holds its first code after DONE before the search starts
) (
    // the first element of a bridge vector is its top bit
    input  logic [1:0]  in,   // {clk, flag}
    output logic [20:0] out   // {phase[1:0], rail[9:0], done, half, mag[4:0], sign, cal}
);
    localparam int STEP = 2;
    localparam int BITS = 10;
    localparam int LIMIT = 200;

    // The slice starts in reset and calibrates once, as in use. The pre-trim trip point is read
    // afterwards through the stub, so no second reset disturbs TAP before the residual is read.
    typedef enum logic [2:0] {WAIT, CALIBRATE, FOLLOWING, POST, PRE, IDLE} state_t;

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

    // stub: CAL low, DONE high and code zero for the pre-trim trip point, the mux in normal operation
    // phase 3 puts the rail on its first code while no search is read
    wire [1:0] phase = state == PRE ? 2'd1 : state == POST ? 2'd2 : state == FOLLOWING ? 2'd3 : 2'd0;
    assign out = {phase, rail, stub ? 1'b1 : done, stub ? 1'b0 : half, stub ? 5'd0 : mag, stub ? 1'b0 : sign, stub ? 1'b0 : cal};

    initial begin
        state = WAIT;
        count = 0;
        bit_index = BITS - 1;
        step_count = 0;
        rail = 10'd512;
        trial = 10'd512;
        rst_n = 1'b0;
        stub = 1'b0;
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

    task automatic start_search;
        bit_index = BITS - 1;
        trial = 10'd1 << (BITS - 1);
        step_count = 0;
    endtask

    logic finished;
    always @(posedge clk) begin
        count <= count + 1;
        case (state)
            WAIT: if (count == SETTLE) begin
                rst_n = 1'b1;
                state <= CALIBRATE;
                count <= 0;
            end
            CALIBRATE: if (done) begin
                state <= FOLLOW > 0 ? FOLLOWING : POST;
                count <= 0;
                start_search;
            end else if (count == LIMIT) begin
                state <= IDLE;
            end
            // the rail steps from its calibration level to the first code at DONE, and TAP and
            // INP take a few clocks to carry the hand-over's charge away before the search reads them
            FOLLOWING: if (count == FOLLOW - 1) state <= POST;
            POST: begin
                search_step(finished);
                if (finished && PRETRIM) begin
                    state <= PRE;
                    stub = 1'b1;
                    start_search;
                end else if (finished) begin
                    state <= IDLE;
                end
            end
            PRE: begin
                search_step(finished);
                if (finished) state <= IDLE;
            end
            default: ;
        endcase
    end

    // launch the rail code on the falling edge, as the logic launches its code
    always @(negedge clk) rail <= trial;
endmodule
