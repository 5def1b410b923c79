`timescale 1ns / 1ps

module trim_search #(
    parameter int WAIT_CYCLES = 2048
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       above,
    output logic [3:0] trim,
    output logic       done
);

    localparam int COUNT_BITS = $clog2(WAIT_CYCLES);

    // the search runs on the offset-binary code, whose reset value 1000 is trim 0000
    logic [3:0] code;
    logic [1:0] position;
    logic [COUNT_BITS-1:0] count;
    logic busy;
    logic [1:0] above_sync;
    logic [2:0] start_sync;
    logic start_edge;
    logic [1:0] reset_sync;
    logic reset_n;

    assign trim = {~code[3], code[2:0]};

    // reset asserted at once, released on the second clock edge after rst_n
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // synchronisers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            above_sync <= 2'b00;
            start_sync <= 3'b000;
        end else begin
            above_sync <= {above_sync[0], above};
            start_sync <= {start_sync[1:0], start};
        end
    end

    // a held start runs one search only
    assign start_edge = start_sync[1] & ~start_sync[2];

    // successive approximation, most significant bit first
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code     <= 4'b1000;
            position <= 2'd3;
            count    <= '0;
            busy     <= 1'b0;
            done     <= 1'b0;
        end else if (!busy) begin
            if (start_edge) begin
                code     <= 4'b1000;
                position <= 2'd3;
                count    <= '0;
                busy     <= 1'b1;
                done     <= 1'b0;
            end
        end else if (count != COUNT_BITS'(WAIT_CYCLES - 1)) begin
            count <= count + 1'b1;
        end else begin
            count <= '0;
            if (position == 2'd0) begin
                busy <= 1'b0;
                done <= 1'b1;
            end else begin
                code[position - 2'd1] <= 1'b1;
                position              <= position - 2'd1;
            end
            if (above_sync[1])
                code[position] <= 1'b0;
        end
    end

endmodule
