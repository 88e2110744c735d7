`timescale 1ns/1ps

module rx_seq_reset_tb;

    localparam int SETTLE = 20;

    logic       TSTROBE = 1'b0;
    logic       TEST_EN = 1'bx;
    logic       RST_N = 1'bx;
    logic       TMODE;
    logic       TCLK;
    logic       LORST;
    logic [2:0] PATH;

    rx_seq dut (
        .TSTROBE(TSTROBE),
        .TEST_EN(TEST_EN),
        .RST_N(RST_N),
        .TMODE(TMODE),
        .TCLK(TCLK),
        .LORST(LORST),
        .PATH(PATH)
    );

    // output bits seen unknown at any sample, in the order TMODE TCLK LORST PATH
    logic [5:0] unknown = '0;
    int samples = 0;

    task automatic sample(input string name);
        logic [5:0] outputs;

        outputs = {TMODE, TCLK, LORST, PATH};
        samples = samples + 1;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
        if ($isunknown(outputs))
            $display("%0d ns %s: TMODE=%b TCLK=%b LORST=%b PATH=%b", $time, name, TMODE, TCLK, LORST, PATH);
    endtask

    task automatic strobes(input logic enable, input string name);
        TEST_EN = enable;
        for (int index = 0; index < 3; index++) begin
            #SETTLE TSTROBE = 1'b1;
            #SETTLE sample($sformatf("%s, strobe %0d high", name, index + 1));
            TSTROBE = 1'b0;
            #SETTLE sample($sformatf("%s, strobe %0d low", name, index + 1));
        end
    endtask

    initial begin
        // Icarus sees no edge on a reset that is low from time zero
        #1 RST_N = 1'b0;
        #SETTLE sample("reset at power-up");

        TEST_EN = 1'b0;
        #SETTLE sample("enable low");
        TEST_EN = 1'b1;
        #SETTLE sample("enable high");

        strobes(1'b1, "enable high");
        strobes(1'b0, "enable low");
        strobes(1'bx, "enable unknown");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
