`timescale 1ns/1ps

// Conversions and trims on the real-number model, with the parameters given at compile time
module model_tb #(
    parameter real CF_FF              = 1170.0,
    parameter real UNIT_FF            = 12.0,
    parameter real HALF_FF            = 6.0,
    parameter real OFFSET_FF          = 10.0,
    parameter real SNS_FF             = 900.0,
    parameter real GAIN_LOW_DB        = 65.0,
    parameter real GAIN_HIGH_DB       = 65.0,
    parameter real LOOP_CX_LOW_FF     = 100.0,
    parameter real LOOP_FC_LOW_MHZ    = 22.9,
    parameter real LOOP_CX_HIGH_FF    = 1640.0,
    parameter real LOOP_FC_HIGH_MHZ   = 15.0,
    parameter real SETTLE_CX_LOW_FF   = 1070.0,
    parameter real SETTLE_CX_HIGH_FF  = 1826.0,
    parameter real TAU_SCALE_LOW      = 1.0,
    parameter real TAU_SCALE_HIGH     = 1.0,
    parameter real SLEW_LOW_V_PER_US  = 70.0,
    parameter real SLEW_HIGH_V_PER_US = 70.0,
    parameter real SLEW_END_LOW       = 1.0,
    parameter real SLEW_END_HIGH      = 1.0,
    parameter real SETTLE_LAG_LOW_NS  = 2.0,
    parameter real SETTLE_LAG_HIGH_NS = 2.0,
    parameter real CORNER_LOW_NS      = 1.5,
    parameter real CORNER_HIGH_NS     = 1.5,
    parameter real PHASE_DELAY_NS     = 12.4,
    parameter real CMP_OFFSET_MV      = 0.0,
    parameter real CMP_DELAY_NS       = 1.5,
    parameter real HOLD_NS            = 4.0,
    parameter real VDD_V              = 1.8,
    parameter real VR1_V              = 0.35,
    parameter real VR2_V              = 1.25,
    parameter real PERIOD_NS          = 500.0
);

    real        vdd = VDD_V;
    real        vss = 0.0;
    real        vr1 = VR1_V;
    real        vr2 = VR2_V;
    real        cx_ff = 0.0;
    real        vout;
    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [5:0] code_static = '0;
    logic [5:0] code;
    logic       trim;
    logic       done;
    logic       cmp;

    ridcav_model #(
        .CF_FF(CF_FF), .UNIT_FF(UNIT_FF), .HALF_FF(HALF_FF), .OFFSET_FF(OFFSET_FF),
        .SNS_FF(SNS_FF), .GAIN_LOW_DB(GAIN_LOW_DB), .GAIN_HIGH_DB(GAIN_HIGH_DB),
        .LOOP_CX_LOW_FF(LOOP_CX_LOW_FF), .LOOP_FC_LOW_MHZ(LOOP_FC_LOW_MHZ),
        .LOOP_CX_HIGH_FF(LOOP_CX_HIGH_FF), .LOOP_FC_HIGH_MHZ(LOOP_FC_HIGH_MHZ),
        .SETTLE_CX_LOW_FF(SETTLE_CX_LOW_FF), .SETTLE_CX_HIGH_FF(SETTLE_CX_HIGH_FF),
        .TAU_SCALE_LOW(TAU_SCALE_LOW), .TAU_SCALE_HIGH(TAU_SCALE_HIGH),
        .SLEW_LOW_V_PER_US(SLEW_LOW_V_PER_US), .SLEW_HIGH_V_PER_US(SLEW_HIGH_V_PER_US),
        .SLEW_END_LOW(SLEW_END_LOW), .SLEW_END_HIGH(SLEW_END_HIGH),
        .SETTLE_LAG_LOW_NS(SETTLE_LAG_LOW_NS), .SETTLE_LAG_HIGH_NS(SETTLE_LAG_HIGH_NS),
        .CORNER_LOW_NS(CORNER_LOW_NS), .CORNER_HIGH_NS(CORNER_HIGH_NS),
        .PHASE_DELAY_NS(PHASE_DELAY_NS),
        .CMP_OFFSET_MV(CMP_OFFSET_MV), .CMP_DELAY_NS(CMP_DELAY_NS), .HOLD_NS(HOLD_NS)
    ) converter (
        .vdd, .vss, .vr1, .vr2, .clk, .cx_ff, .vout, .code, .trim, .cmp
    );

    ridcav_trim logic_block (
        .clk, .rst_n, .start, .cmp, .code_static, .code, .trim, .done
    );

    // phase 1 while CLK is high, from time 0
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // the ADC's sample: VOUT just after CLK rising
    task automatic sample(output real level);
        @(posedge clk);
        #0.5;
        level = vout;
    endtask

    task automatic periods(input int count);
        repeat (count) @(posedge clk);
    endtask

    // three conversions at each Cx of a list, the code on the static pins
    task automatic sweep(input string file_name, input int unsigned static_code);
        int   file;
        int   index;
        real  level;
        code_static = static_code[5:0];
        rst_n = 1'b0;
        periods(1);
        rst_n = 1'b1;
        file = $fopen(file_name, "r");
        if (file == 0) $fatal(1, "cannot open %s", file_name);
        index = 0;
        while ($fscanf(file, "%f", cx_ff) == 1) begin
            periods(2);
            sample(level);
            $display("point %0d cx_ff %.6f code %0d vout %.9f", index, cx_ff, code, level);
            index = index + 1;
        end
        $fclose(file);
        if (index == 0) $fatal(1, "no Cx in %s", file_name);
    endtask

    // VOUT in the phase 2 of the third conversion at one Cx, at each instant of a list
    // (nanoseconds after CLK falling, ascending). The model recomputes VOUT on a grid from
    // CLK falling, so each instant is read 1 ps after it, once the model has moved.
    task automatic settle(input real cx, input int unsigned static_code, input string file_name);
        int  file;
        int  index;
        real at_ns;
        real fall;
        code_static = static_code[5:0];
        cx_ff = cx;
        rst_n = 1'b0;
        periods(1);
        rst_n = 1'b1;
        periods(2);
        @(negedge clk);
        fall = $realtime;
        file = $fopen(file_name, "r");
        if (file == 0) $fatal(1, "cannot open %s", file_name);
        index = 0;
        while ($fscanf(file, "%f", at_ns) == 1) begin
            if (fall + at_ns + 0.001 < $realtime || at_ns >= PERIOD_NS / 2.0)
                $fatal(1, "instant %.3f ns is out of order or past phase 2", at_ns);
            #(fall + at_ns + 0.001 - $realtime);
            $display("settle %0d at_ns %.3f vout %.9f", index, at_ns, vout);
            index = index + 1;
        end
        $fclose(file);
        if (index == 0) $fatal(1, "no instant in %s", file_name);
    endtask

    // a whole trim at each rest, then one conversion with the kept code
    task automatic trims(input real from_ff, input real to_ff, input real step_ff);
        real rest;
        real level;
        int  count;
        count = 0;
        rest = from_ff;
        while (rest <= to_ff + 1.0e-6) begin
            cx_ff = rest;
            rst_n = 1'b0;
            start = 1'b0;
            periods(1);
            rst_n = 1'b1;
            start = 1'b1;
            periods(9);
            start = 1'b0;
            sample(level);
            $display("trim %0d rest_ff %.6f code %0d done %0b vout %.9f", count, rest, code, done, level);
            count = count + 1;
            rest = from_ff + count * step_ff;
        end
    endtask

    initial begin
        string       file_name;
        int unsigned static_code;
        real         from_ff;
        real         to_ff;
        real         step_ff;
        real         cx;
        if ($value$plusargs("settle_cx=%f", cx)) begin
            if (!$value$plusargs("code=%d", static_code)) $fatal(1, "+code is missing");
            if (!$value$plusargs("settle_list=%s", file_name)) $fatal(1, "+settle_list is missing");
            settle(cx, static_code, file_name);
        end else if ($value$plusargs("cx_list=%s", file_name)) begin
            if (!$value$plusargs("code=%d", static_code)) $fatal(1, "+code is missing");
            sweep(file_name, static_code);
        end else if ($value$plusargs("rest_from=%f", from_ff)) begin
            if (!$value$plusargs("rest_to=%f", to_ff) || !$value$plusargs("rest_step=%f", step_ff))
                $fatal(1, "+rest_to or +rest_step is missing");
            trims(from_ff, to_ff, step_ff);
        end else begin
            $fatal(1, "give +cx_list=FILE +code=N, +settle_cx=FF +code=N +settle_list=FILE, or +rest_from, +rest_to and +rest_step");
        end
        $display("end of run");
        $finish;
    end

endmodule
