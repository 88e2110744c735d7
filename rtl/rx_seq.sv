`timescale 1ns/1ps

module rx_seq (
    input  logic       TSTROBE,
    input  logic       TEST_EN,
    input  logic       RST_N,
    output logic       TMODE,
    output logic       TCLK,
    output logic       LORST,
    output logic [2:0] PATH
);

    logic hold;

    // entry and exit both restore TCLK and PATH, so a second session without
    // reset starts on path 0 with the even gate selected
    always_ff @(posedge TSTROBE or negedge RST_N) begin
        if (!RST_N) begin
            TMODE <= 1'b0;
            hold  <= 1'b0;
            TCLK  <= 1'b1;
            PATH  <= 3'd0;
        end else if (TEST_EN && !TMODE) begin
            TMODE <= 1'b1;
            hold  <= 1'b1;
            TCLK  <= 1'b1;
            PATH  <= 3'd0;
        end else if (TEST_EN && hold) begin
            hold  <= 1'b0;
        end else if (TEST_EN) begin
            TCLK  <= ~TCLK;
            PATH  <= PATH + 3'd1;
        end else if (TMODE) begin
            TMODE <= 1'b0;
            hold  <= 1'b1;
            TCLK  <= 1'b1;
            PATH  <= 3'd0;
        end else begin
            hold  <= 1'b0;
        end
    end

    // the counter is held in reset for as long as RST_N is low
    assign LORST = hold | ~RST_N;

endmodule
