`timescale 1ns/1ps

// Reset test of the trim logic: every output must be known from the moment rst_n falls
module logic_reset_tb;

    localparam real        PERIOD_NS = 500.0;
    localparam logic [5:0] TARGET = 6'd37;
    localparam int         REPORTED = 10;

    logic       clk = 1'b1;
    logic       rst_n;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] code_static = 6'd21;
    logic [5:0] code;
    logic       trim;
    logic       done;

    int samples = 0;
    int unknown_outputs = 0;
    int unknown_samples = 0;

    ridcav_trim logic_block (
        .clk, .rst_n, .start, .cmp, .code_static, .code, .trim, .done
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // A stand-in comparator that keeps every trial up to TARGET. Its input is read with ===,
    // so an unknown code is counted at the outputs and never turns into an unknown cmp.
    always @(posedge clk) cmp <= #2 (trim === 1'b1) && ((code <= TARGET) === 1'b1);
    always @(negedge trim) cmp = 1'b0;

    task automatic sample(input string where);
        int unknown;
        unknown = $isunknown(code) + $isunknown(trim) + $isunknown(done);
        samples++;
        unknown_outputs += unknown;
        if (unknown > 0) begin
            unknown_samples++;
            if (unknown_samples <= REPORTED)
                $display("UNKNOWN at %.3f ns (%s): code %b trim %b done %b", $realtime, where, code, trim, done);
        end
    endtask

    // just after every CLK edge
    always @(clk) begin
        #0.001;
        sample(clk ? "CLK rising" : "CLK falling");
    end

    initial begin
        // rst_n falls at time 0, once every process is waiting on it
        rst_n <= 1'b0;
        #0.001 sample("rst_n fell");
        #99.999 sample("reset, phase 1");
        #250 sample("reset, phase 2");
        #749.999 sample("reset, just before release");
        #0.001 rst_n = 1'b1;
        #0.001 sample("just after release");

        // idle, the static pins moving
        repeat (3) begin
            @(negedge clk);
            #100 code_static = code_static + 6'd13;
            #0.001 sample("static pins moved");
        end

        // one trim
        @(posedge clk);
        #100 start = 1'b1;
        @(negedge clk);
        #100 start = 1'b0;
        repeat (8) @(negedge clk);
        #100 sample("after the trim");
        $display("trim ended with code %0d, done %b", code, done);

        // reset from DONE
        @(posedge clk);
        #100 rst_n = 1'b0;
        #0.001 sample("rst_n fell after the trim");
        #100 rst_n = 1'b1;
        #0.001 sample("just after release");
        repeat (2) @(negedge clk);
        #1;

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("samples = %0d", samples);
        $display("end of logic_reset_tb");
        $finish;
    end

endmodule
