`timescale 1ns/1ps

// One converter model and one trim logic, with their own drives
module logic_rig #(
    parameter real CF_FF         = 1170.0,
    parameter real UNIT_FF       = 12.0,
    parameter real HALF_FF       = 6.0,
    parameter real OFFSET_FF     = 10.7,
    parameter real CMP_OFFSET_MV = 0.0
) (
    input logic clk
);

    localparam int SEARCH_LIMIT = 12;

    real        vdd = 1.8;
    real        vss = 0.0;
    real        vr1 = 0.35;
    real        vr2 = 1.25;
    real        cx_ff = 0.0;
    real        vout;
    logic       rst_n;
    logic       start = 1'b0;
    logic [5:0] code_static = '0;
    logic [5:0] code;
    logic       trim;
    logic       done;
    logic       cmp;

    ridcav_model #(
        .CF_FF(CF_FF), .UNIT_FF(UNIT_FF), .HALF_FF(HALF_FF), .OFFSET_FF(OFFSET_FF),
        .CMP_OFFSET_MV(CMP_OFFSET_MV)
    ) converter (
        .vdd, .vss, .vr1, .vr2, .clk, .cx_ff, .vout, .code, .trim, .cmp
    );

    ridcav_trim logic_block (
        .clk, .rst_n, .start, .cmp, .code_static, .code, .trim, .done
    );

    // held in reset until first used
    initial rst_n <= 1'b0;

    // edge counts and code moves
    realtime last_fall = -1.0;
    realtime stray_at = -1.0;
    int      code_moves = 0;
    int      stray_moves = 0;
    int      trim_rises = 0;
    int      done_rises = 0;

    always @(negedge clk) last_fall = $realtime;
    always @(posedge trim) trim_rises++;
    always @(posedge done) done_rises++;

    // Only moves with TRIM or DONE high and rst_n high are judged, because the static pins
    // drive CODE outside a search and reset clears the search register at once.
    always @(code) begin
        if (rst_n === 1'b1 && (trim === 1'b1 || done === 1'b1)) begin
            code_moves++;
            if ($realtime != last_fall) begin
                stray_moves++;
                stray_at = $realtime;
            end
        end
    end

    // reset pulse in phase 1, start low
    task automatic restart();
        start = 1'b0;
        @(posedge clk);
        #20 rst_n = 1'b0;
        #20 rst_n = 1'b1;
    endtask

    // a search from a fresh reset, start high over one CLK falling edge
    task automatic search(input real rest, output logic [5:0] found);
        int edges;
        cx_ff = rest;
        restart();
        start = 1'b1;
        edges = 0;
        while (done !== 1'b1 && edges < SEARCH_LIMIT) begin
            @(negedge clk);
            #1 start = 1'b0;
            edges++;
        end
        found = code;
    endtask

endmodule


module logic_tb;

    localparam real PERIOD_NS = 500.0;
    localparam int  WATCHDOG_PERIODS = 5000;

    // the ideal parameter set for the code boundaries, then the corners' model runs
    localparam int IDEAL    = 0;
    localparam int TT       = 1;
    localparam int SS_COLD  = 2;
    localparam int FF_HOT   = 3;

    localparam real IDEAL_CF_FF          = 1170.0;
    localparam real IDEAL_UNIT_FF        = 12.0;
    localparam real IDEAL_HALF_FF        = 6.0;
    localparam real IDEAL_OFFSET_FF      = 0.0;
    localparam real IDEAL_CMP_OFFSET_MV  = 0.0;
    localparam real IDEAL_CMP_OFFSET_FF  = 0.0;

    `include "logic_corners.svh"

    logic clk = 1'b1;
    int   checks = 0;
    int   failures = 0;

    logic_rig #(.CF_FF(IDEAL_CF_FF), .UNIT_FF(IDEAL_UNIT_FF), .HALF_FF(IDEAL_HALF_FF),
                .OFFSET_FF(IDEAL_OFFSET_FF), .CMP_OFFSET_MV(IDEAL_CMP_OFFSET_MV)) ideal (.clk);
    logic_rig #(.CF_FF(TT_CF_FF), .UNIT_FF(TT_UNIT_FF), .HALF_FF(TT_HALF_FF),
                .OFFSET_FF(TT_OFFSET_FF), .CMP_OFFSET_MV(TT_CMP_OFFSET_MV)) tt (.clk);
    logic_rig #(.CF_FF(SS_COLD_CF_FF), .UNIT_FF(SS_COLD_UNIT_FF), .HALF_FF(SS_COLD_HALF_FF),
                .OFFSET_FF(SS_COLD_OFFSET_FF), .CMP_OFFSET_MV(SS_COLD_CMP_OFFSET_MV)) ss_cold (.clk);
    logic_rig #(.CF_FF(FF_HOT_CF_FF), .UNIT_FF(FF_HOT_UNIT_FF), .HALF_FF(FF_HOT_HALF_FF),
                .OFFSET_FF(FF_HOT_OFFSET_FF), .CMP_OFFSET_MV(FF_HOT_CMP_OFFSET_MV)) ff_hot (.clk);

    // phase 1 while CLK is high, from time 0
    always #(PERIOD_NS / 2.0) clk = ~clk;

    initial begin
        repeat (WATCHDOG_PERIODS) @(posedge clk);
        $fatal(1, "watchdog: the testbench did not end within %0d periods", WATCHDOG_PERIODS);
    end

    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic string set_name(input int set);
        case (set)
            TT:      return "tt";
            SS_COLD: return "ss_cold";
            FF_HOT:  return "ff_hot";
            default: return "ideal";
        endcase
    endfunction

    function automatic real unit_of(input int set);
        case (set)
            TT:      return TT_UNIT_FF;
            SS_COLD: return SS_COLD_UNIT_FF;
            FF_HOT:  return FF_HOT_UNIT_FF;
            default: return IDEAL_UNIT_FF;
        endcase
    endfunction

    function automatic real offset_of(input int set);
        case (set)
            TT:      return TT_OFFSET_FF;
            SS_COLD: return SS_COLD_OFFSET_FF;
            FF_HOT:  return FF_HOT_OFFSET_FF;
            default: return IDEAL_OFFSET_FF;
        endcase
    endfunction

    function automatic real half_of(input int set);
        case (set)
            TT:      return TT_HALF_FF;
            SS_COLD: return SS_COLD_HALF_FF;
            FF_HOT:  return FF_HOT_HALF_FF;
            default: return IDEAL_HALF_FF;
        endcase
    endfunction

    function automatic real cmp_offset_of(input int set);
        case (set)
            TT:      return TT_CMP_OFFSET_FF;
            SS_COLD: return SS_COLD_CMP_OFFSET_FF;
            FF_HOT:  return FF_HOT_CMP_OFFSET_FF;
            default: return IDEAL_CMP_OFFSET_FF;
        endcase
    endfunction

    // A bit on trial is kept when Cx, the offset and the half unit exceed the code's units
    // by more than the comparator offset, so the search ends at the floor of this.
    function automatic real searched_lsb(input int set, input real rest);
        return (rest + offset_of(set) + half_of(set) - cmp_offset_of(set)) / unit_of(set);
    endfunction

    // rest that puts the part's rounding at a point given in LSBs, so that n.5 is a code boundary
    function automatic real rest_at(input int set, input real lsb);
        return (lsb + 0.5) * unit_of(set) - offset_of(set) - half_of(set) + cmp_offset_of(set);
    endfunction

    // the code that the part trims to, clipped to the array
    function automatic logic [5:0] trimmed(input int set, input real rest);
        int whole;
        whole = $floor(searched_lsb(set, rest));
        if (whole < 0) whole = 0;
        if (whole > 63) whole = 63;
        return whole[5:0];
    endfunction

    // one whole search on the rig of a parameter set
    task automatic trim_case(input int set, input real rest, input logic [5:0] expected, input string label);
        logic [5:0] found;
        logic       finished;
        string      note;
        case (set)
            TT:      begin tt.search(rest, found);       finished = tt.done;       end
            SS_COLD: begin ss_cold.search(rest, found);  finished = ss_cold.done;  end
            FF_HOT:  begin ff_hot.search(rest, found);   finished = ff_hot.done;   end
            default: begin ideal.search(rest, found);    finished = ideal.done;    end
        endcase
        note = "";
        if (finished !== 1'b1) note = ", no DONE";
        check(finished === 1'b1 && found === expected,
              $sformatf("%s %s, rest %.2f fF: code %0d, expected %0d%s", set_name(set), label, rest,
                        found, expected, note));
    endtask

    // both sides of every code boundary, with no offset
    task automatic boundaries();
        real        rest;
        logic [5:0] below;
        for (int n = 0; n <= 62; n++) begin
            below = n[5:0];
            rest = (n + 0.4) * IDEAL_UNIT_FF;
            trim_case(IDEAL, rest, below, $sformatf("%0d.5 LSB boundary, 0.1 LSB below", n));
            rest = (n + 0.6) * IDEAL_UNIT_FF;
            trim_case(IDEAL, rest, below + 6'd1, $sformatf("%0d.5 LSB boundary, 0.1 LSB above", n));
        end
    endtask

    // the carry at 32 and both ends of the rest range at each corner
    task automatic corners();
        real lsb [3] = '{31.4, 31.6, 31.9};
        real rest;
        for (int set = TT; set <= FF_HOT; set++) begin
            foreach (lsb[index]) begin
                rest = rest_at(set, lsb[index]);
                trim_case(set, rest, trimmed(set, rest), $sformatf("%.1f LSB", lsb[index]));
            end
            trim_case(set, 100.0, trimmed(set, 100.0), "100 fF rest");
            trim_case(set, 600.0, trimmed(set, 600.0), "600 fF rest");
        end
    endtask

    // TRIM a period ahead, six trials from the MSB, DONE at the eighth falling edge
    task automatic sequence_case();
        logic [5:0] expected;
        logic [5:0] trial;
        real        rest;

        // code 45 (101101) has kept and dropped bits
        expected = 6'd45;
        rest = rest_at(TT, 45.2);
        tt.cx_ff = rest;
        tt.code_static = 6'd9;
        tt.restart();
        tt.start = 1'b1;

        // TRIM rises at the first falling edge with start high, and CODE is the cleared search register
        @(negedge clk);
        #1 tt.start = 1'b0;
        check(tt.trim === 1'b1 && tt.done === 1'b0 && tt.code === 6'd0,
              $sformatf("sequence, first falling edge: trim %b done %b code %0d, expected trim 1 done 0 code 0",
                        tt.trim, tt.done, tt.code));

        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            @(negedge clk);
            #1;
            trial = (expected & ~((6'd1 << (bit_index + 1)) - 6'd1)) | (6'd1 << bit_index);
            check(tt.trim === 1'b1 && tt.done === 1'b0 && tt.code === trial,
                  $sformatf("sequence, trial of bit %0d: trim %b done %b code %0d, expected trim 1 done 0 code %0d",
                            bit_index, tt.trim, tt.done, tt.code, trial));
        end

        // the LSB's decision is read at the eighth falling edge
        @(negedge clk);
        #1;
        check(tt.trim === 1'b0 && tt.done === 1'b1 && tt.code === expected,
              $sformatf("sequence, eighth falling edge: trim %b done %b code %0d, expected trim 0 done 1 code %0d",
                        tt.trim, tt.done, tt.code, expected));

        // held with the static pins and the sensor moving
        for (int period = 1; period <= 6; period++) begin
            tt.code_static = 6'(7 * period + 3);
            tt.cx_ff = rest + 50.0 * period;
            @(negedge clk);
            #1;
            check(tt.trim === 1'b0 && tt.done === 1'b1 && tt.code === expected,
                  $sformatf("sequence, period %0d after DONE: trim %b done %b code %0d, expected trim 0 done 1 code %0d",
                            period, tt.trim, tt.done, tt.code, expected));
        end
    endtask

    // static pins after reset, the searched code held until the next one
    task automatic stored_case();
        logic [5:0] values [5] = '{6'd0, 6'd9, 6'd21, 6'd42, 6'd63};
        logic [5:0] moved [3] = '{6'd5, 6'd58, 6'd0};
        logic [5:0] found;

        tt.restart();
        foreach (values[index]) begin
            tt.code_static = values[index];
            #1;
            for (int look = 0; look < 3; look++) begin
                check(tt.trim === 1'b0 && tt.done === 1'b0 && tt.code === values[index],
                      $sformatf("stored, no start, static %0d: trim %b done %b code %0d",
                                values[index], tt.trim, tt.done, tt.code));
                @(negedge clk);
                #1;
            end
        end

        tt.search(rest_at(TT, 37.2), found);
        check(tt.done === 1'b1 && found === 6'd37,
              $sformatf("stored, search: done %b code %0d, expected done 1 code 37", tt.done, found));
        foreach (moved[index]) begin
            tt.code_static = moved[index];
            #1;
            check(tt.done === 1'b1 && tt.code === 6'd37,
                  $sformatf("stored, after DONE, static %0d: done %b code %0d, expected the searched 37",
                            moved[index], tt.done, tt.code));
            @(negedge clk);
            #1;
            check(tt.done === 1'b1 && tt.code === 6'd37,
                  $sformatf("stored, after DONE and a falling edge, static %0d: done %b code %0d, expected 37",
                            moved[index], tt.done, tt.code));
        end

        tt.code_static = 6'd58;
        tt.restart();
        #1;
        check(tt.trim === 1'b0 && tt.done === 1'b0 && tt.code === 6'd58,
              $sformatf("stored, after reset: trim %b done %b code %0d, expected the static 58",
                        tt.trim, tt.done, tt.code));
        foreach (values[index]) begin
            tt.code_static = values[index];
            @(negedge clk);
            #1;
            check(tt.trim === 1'b0 && tt.done === 1'b0 && tt.code === values[index],
                  $sformatf("stored, after reset, static %0d: trim %b done %b code %0d",
                            values[index], tt.trim, tt.done, tt.code));
        end
    endtask

    // start held high for three searches' time
    task automatic start_held_case();
        int trims_before;
        int dones_before;

        tt.cx_ff = rest_at(TT, 20.3);
        tt.restart();
        trims_before = tt.trim_rises;
        dones_before = tt.done_rises;
        tt.start = 1'b1;
        repeat (24) @(negedge clk);
        #1;
        check(tt.trim_rises - trims_before == 1 && tt.done_rises - dones_before == 1,
              $sformatf("start held: %0d searches and %0d DONE rises, expected one each",
                        tt.trim_rises - trims_before, tt.done_rises - dones_before));
        check(tt.trim === 1'b0 && tt.done === 1'b1 && tt.code === 6'd20,
              $sformatf("start held: trim %b done %b code %0d, expected trim 0 done 1 code 20",
                        tt.trim, tt.done, tt.code));
        tt.start = 1'b0;
    endtask

    // a second start during a search, and a start after DONE
    task automatic start_twice_case();
        int         trims_before;
        int         edges;
        logic [5:0] found;

        tt.cx_ff = rest_at(TT, 52.1);
        tt.restart();
        trims_before = tt.trim_rises;
        tt.start = 1'b1;
        @(negedge clk);
        #1 tt.start = 1'b0;
        edges = 1;

        // second pulse over the fourth and fifth falling edges
        repeat (2) @(negedge clk);
        edges += 2;
        #100 tt.start = 1'b1;
        repeat (2) @(negedge clk);
        edges += 2;
        #1 tt.start = 1'b0;
        while (tt.done !== 1'b1 && edges < 12) begin
            @(negedge clk);
            #1 edges++;
        end
        check(edges == 8 && tt.trim_rises - trims_before == 1 && tt.code === 6'd52,
              $sformatf("start twice: DONE at falling edge %0d, %0d searches, code %0d, expected edge 8, one search, code 52",
                        edges, tt.trim_rises - trims_before, tt.code));

        // start after DONE, held over three falling edges
        #100 tt.start = 1'b1;
        for (int look = 0; look < 3; look++) begin
            @(negedge clk);
            #1;
            check(tt.trim === 1'b0 && tt.done === 1'b1 && tt.code === 6'd52 && tt.trim_rises - trims_before == 1,
                  $sformatf("start after DONE, falling edge %0d: trim %b done %b code %0d, expected trim 0 done 1 code 52",
                            look + 1, tt.trim, tt.done, tt.code));
        end
        tt.start = 1'b0;

        // a reset lets the next start search again
        tt.search(rest_at(TT, 11.3), found);
        check(tt.done === 1'b1 && found === 6'd11,
              $sformatf("start after reset: done %b code %0d, expected done 1 code 11", tt.done, found));
    endtask

    // reset in the middle of a search, in phase 2 and in phase 1
    task automatic reset_in_search_case();
        logic [5:0] found;
        real        wait_ns [2] = '{120.0, 370.0};
        logic [5:0] after [2] = '{6'd26, 6'd61};

        tt.code_static = 6'd17;
        foreach (wait_ns[index]) begin
            tt.cx_ff = rest_at(TT, 44.3);
            tt.restart();
            tt.start = 1'b1;
            @(negedge clk);
            #1 tt.start = 1'b0;
            repeat (3) @(negedge clk);
            #(wait_ns[index]) tt.rst_n = 1'b0;
            #0.001;
            check(tt.trim === 1'b0 && tt.done === 1'b0 && tt.code === 6'd17,
                  $sformatf("reset %.0f ns after the fourth falling edge: trim %b done %b code %0d, expected trim 0 done 0 code 17",
                            wait_ns[index], tt.trim, tt.done, tt.code));
            @(negedge clk);
            #1;
            check(tt.trim === 1'b0 && tt.done === 1'b0 && tt.code === 6'd17,
                  $sformatf("reset held over a falling edge: trim %b done %b code %0d, expected trim 0 done 0 code 17",
                            tt.trim, tt.done, tt.code));
            tt.search(rest_at(TT, after[index] + 0.2), found);
            check(tt.done === 1'b1 && found === after[index],
                  $sformatf("search after a reset in a search: done %b code %0d, expected done 1 code %0d",
                            tt.done, found, after[index]));
        end
    endtask

    // CODE moved only at CLK falling edges while TRIM or DONE was high
    task automatic code_moves(input int set);
        int      moves;
        int      stray;
        realtime stray_at;
        case (set)
            TT:      begin moves = tt.code_moves;       stray = tt.stray_moves;       stray_at = tt.stray_at;       end
            SS_COLD: begin moves = ss_cold.code_moves;  stray = ss_cold.stray_moves;  stray_at = ss_cold.stray_at;  end
            FF_HOT:  begin moves = ff_hot.code_moves;   stray = ff_hot.stray_moves;   stray_at = ff_hot.stray_at;   end
            default: begin moves = ideal.code_moves;    stray = ideal.stray_moves;    stray_at = ideal.stray_at;    end
        endcase
        check(moves > 0 && stray == 0,
              $sformatf("%s: %0d of %0d code moves in a search were off a CLK falling edge, the last at %.3f ns",
                        set_name(set), stray, moves, stray_at));
    endtask

    initial begin
        boundaries();
        corners();
        sequence_case();
        stored_case();
        start_held_case();
        start_twice_case();
        reset_in_search_case();
        for (int set = IDEAL; set <= FF_HOT; set++) code_moves(set);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("end of logic_tb");
        $finish;
    end

endmodule
