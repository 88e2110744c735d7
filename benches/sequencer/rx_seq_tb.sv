`timescale 1ns/1ps

module rx_seq_tb;

    // strobe timing in ns, slow enough for a tester and for a unit-delay netlist
    localparam int SETUP = 20;
    localparam int HIGH = 50;
    localparam int LOW_AFTER = 30;
    localparam int SAMPLE = 40;
    localparam int SETTLE = 20;

    logic       TSTROBE = 1'b0;
    logic       TEST_EN = 1'b0;
    logic       RST_N = 1'b1;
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

    // reference model of the test-mode sequence
    typedef enum {IDLE, ENTERED, STEPPING, LEAVING} mode_t;

    mode_t mode = IDLE;
    int    step = 0;
    bit    reset_held = 1'b0;

    int checks = 0;
    int failures = 0;

    task automatic advance(input logic enable);
        case (mode)
            IDLE, LEAVING:
                if (enable)
                    mode = ENTERED;
                else
                    mode = IDLE;
            ENTERED:
                if (enable) begin
                    mode = STEPPING;
                    step = 0;
                end else begin
                    mode = LEAVING;
                end
            STEPPING:
                if (enable)
                    step = step + 1;
                else
                    mode = LEAVING;
        endcase
    endtask

    // out of test mode TCLK rests high and PATH at 0, so that every session
    // starts on path 0 with the even gate selected
    task automatic check(input string name);
        logic       tmode;
        logic       tclk;
        logic       lorst;
        logic [2:0] path;

        tmode = !reset_held && (mode == ENTERED || mode == STEPPING);
        lorst = reset_held || mode == ENTERED || mode == LEAVING;
        tclk = mode == STEPPING ? step % 2 == 0 : 1'b1;
        path = mode == STEPPING ? step % 8 : 0;

        checks = checks + 1;
        if (TMODE !== tmode || TCLK !== tclk || LORST !== lorst || PATH !== path) begin
            failures = failures + 1;
            $display("%0d ns %s: expected TMODE=%b TCLK=%b LORST=%b PATH=%b, seen TMODE=%b TCLK=%b LORST=%b PATH=%b",
                     $time, name, tmode, tclk, lorst, path, TMODE, TCLK, LORST, PATH);
        end
    endtask

    // one strobe period, checked on the high level and again after the fall
    task automatic strobe(input logic enable, input string name);
        TEST_EN = enable;
        #SETUP TSTROBE = 1'b1;
        if (!reset_held)
            advance(enable);
        #SAMPLE check(name);
        #(HIGH - SAMPLE) TSTROBE = 1'b0;
        #LOW_AFTER check({name, ", after fall"});
    endtask

    task automatic steps(input int count, input string name);
        for (int index = 0; index < count; index++)
            strobe(1'b1, $sformatf("%s %0d", name, index + 1));
    endtask

    task automatic assert_reset(input string name);
        RST_N = 1'b0;
        reset_held = 1'b1;
        mode = IDLE;
        step = 0;
        #SETTLE check(name);
    endtask

    task automatic release_reset(input string name);
        RST_N = 1'b1;
        reset_held = 1'b0;
        #SETTLE check(name);
    endtask

    task automatic set_enable(input logic enable, input string name);
        TEST_EN = enable;
        #SETTLE check(name);
    endtask

    initial begin
        // Icarus sees no edge on a reset that is low from time zero
        #1 assert_reset("power-up reset");
        release_reset("power-up release");

        // normal running
        strobe(1'b0, "idle strobe 1");
        strobe(1'b0, "idle strobe 2");

        // first session over every path, left with TCLK low on path 1
        strobe(1'b1, "entry");
        strobe(1'b1, "hold");
        steps(9, "step");
        set_enable(1'b0, "enable low before exit");
        strobe(1'b0, "exit");
        strobe(1'b0, "release");
        strobe(1'b0, "idle after session");

        // second session without reset
        strobe(1'b1, "second entry");
        strobe(1'b1, "second hold");
        steps(3, "second step");
        strobe(1'b0, "second exit");

        // entry on the strobe after an exit
        strobe(1'b1, "entry after exit");
        strobe(1'b1, "hold after exit");
        steps(16, "wrap step");
        strobe(1'b0, "exit after wrap");
        strobe(1'b0, "release after wrap");

        // TEST_EN dropped in mid-session
        strobe(1'b1, "third entry");
        strobe(1'b1, "third hold");
        steps(5, "third step");
        set_enable(1'b0, "enable dropped between strobes");
        strobe(1'b0, "enable dropped");
        strobe(1'b1, "entry after drop");
        strobe(1'b0, "enable dropped before hold");
        strobe(1'b0, "release after drop");

        // reset in mid-session, released between strobes
        strobe(1'b1, "fourth entry");
        strobe(1'b1, "fourth hold");
        steps(3, "fourth step");
        assert_reset("reset in session");
        strobe(1'b1, "strobe in reset, enable high");
        strobe(1'b0, "strobe in reset, enable low");
        set_enable(1'b1, "enable high in reset");
        release_reset("release with enable high");
        strobe(1'b1, "entry after reset");
        strobe(1'b1, "hold after reset");
        steps(2, "step after reset");

        // reset asserted with the strobe high, and during the hold
        TEST_EN = 1'b1;
        #SETUP TSTROBE = 1'b1;
        advance(1'b1);
        #SAMPLE check("step before reset");
        assert_reset("reset with strobe high");
        TSTROBE = 1'b0;
        #LOW_AFTER check("strobe fall in reset");
        release_reset("release after strobe");
        strobe(1'b1, "entry before held reset");
        assert_reset("reset during hold");
        release_reset("release after hold");

        // strobes with TEST_EN low while idle
        strobe(1'b0, "idle strobe 3");
        strobe(1'b0, "idle strobe 4");
        strobe(1'b0, "idle strobe 5");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
