`timescale 1ns/1ps

// Successive-approximation trim of the CR array with the sensor at rest.
// TRIM rises at the first CLK falling edge with start high, one period ahead of the
// first trial, so the half-unit capacitor is charged in the phase 1 before it. Each
// later falling edge reads the comparator's decision on the trial before, keeps the
// bit if cmp is 1 and applies the next trial. After the LSB is read TRIM falls, DONE
// rises and the code is held until reset. Outside a trim the static code drives CODE.
module ridcav_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [5:0] code_static,
    output logic [5:0] code,
    output logic       trim,
    output logic       done
);

    logic [5:0] result;
    logic [5:0] trial_bit;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result    <= '0;
            trial_bit <= '0;
            trim      <= 1'b0;
            done      <= 1'b0;
        end else if (!trim && !done) begin
            if (start) begin
                trim <= 1'b1;
            end
        end else if (trim) begin
            if (trial_bit == '0) begin
                // first trial: MSB
                trial_bit <= 6'b100000;
                result    <= 6'b100000;
            end else begin
                // drop the bit on trial unless the sensor was above CR
                trial_bit <= trial_bit >> 1;
                result    <= (cmp ? result : (result & ~trial_bit)) | (trial_bit >> 1);
                if (trial_bit == 6'b000001) begin
                    trim <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

    assign code = (trim || done) ? result : code_static;

endmodule
