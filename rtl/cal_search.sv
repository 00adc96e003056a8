// Offset trim search

`timescale 1ns / 1ps

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       flag,
    output logic       cal,
    output logic       sign,
    output logic [4:0] mag,
    output logic       half,
    output logic       done
);

    logic [1:0] reset_sync;
    logic       search_rst_n;
    logic       search_clk;
    logic [1:0] phase;
    logic [1:0] ones;
    logic [6:0] trial;
    logic       sign_code;
    logic [4:0] mag_code;
    logic       vote;
    logic       keep;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign search_rst_n = reset_sync[1];

    // Gate the search clock
    // The enable is latched while clk is low, so the first search edge comes one cycle after
    // the reset release and no search flop sees its reset removed at an active edge.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(search_rst_n & ~trial[0]),
        .GCLK(search_clk)
    );

    // Count decisions
    // A trial is four decisions. The first was taken on the previous code and is dropped.
    assign vote = ones[1] | (ones[0] & flag);
    assign keep = vote ^ sign_code;

    always_ff @(posedge search_clk or negedge search_rst_n)
        if (!search_rst_n) begin
            phase <= '0;
            ones  <= '0;
        end else begin
            phase <= phase + 2'd1;
            if (phase == 2'd1)
                ones <= {1'b0, flag};
            else if (phase == 2'd2)
                ones <= ones + {1'b0, flag};
        end

    // Step the code on each vote
    // trial is one-hot: sign trial, magnitude bits 4 to 0, then finished.
    always_ff @(posedge search_clk or negedge search_rst_n)
        if (!search_rst_n) begin
            trial     <= 7'b1000000;
            sign_code <= 1'b0;
            mag_code  <= '0;
        end else if (phase == 2'd3) begin
            trial <= {1'b0, trial[6:1]} | {6'b0, trial[0]};
            if (trial[6])
                sign_code <= ~vote;
            mag_code <= (mag_code & ~(trial[5:1] & {5{~keep}})) | trial[6:2];
        end

    // Launch the outputs on the falling edge
    always_ff @(negedge search_clk or negedge search_rst_n)
        if (!search_rst_n) begin
            sign <= 1'b0;
            mag  <= '0;
            half <= 1'b0;
            done <= 1'b0;
        end else begin
            sign <= sign_code;
            mag  <= mag_code;
            half <= |trial[5:1];
            done <= trial[0];
        end

    assign cal = ~done;

endmodule

// Model the clock gate for simulation
// Synthesis reads the kit cell from its Liberty file instead, so this stays out of the netlist.
`ifndef SYNTHESIS

module sky130_fd_sc_hd__dlclkp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic enable;

    always_latch
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;

endmodule

`endif
