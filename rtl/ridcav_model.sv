`timescale 1ns/1ps

// Real-number model of the Ridcav converter, for system simulation and for records too
// long for the transistors. Phase 2 ends with VOUT = VR1 + (Cx + offset + half - CR) / CF
// x (VR2 - VR1), reduced by the finite loop gain and by the settling left at CLK rising,
// where the comparator decides against VR1 when TRIM is high. VOUT leaves VR1 once the
// phase 2 switches close, slews, and then settles with the loop's time constant at this Cx,
// through a corner whose faster time constant keeps the slew's slope where slewing ends.
// The lag, the slew rate, the end of slewing, the time constant's scale and the corner are
// linear in Cx between the two settling calibrations and held beyond them.
// The sensor between EXC and SNS is the real input cx_ff; analog pins are volts,
// capacitors femtofarads.
module ridcav_model #(
    parameter real CF_FF              = 1170.0,    // feedback capacitor
    parameter real UNIT_FF            = 12.0,      // CR unit
    parameter real HALF_FF            = 6.0,       // half unit, charged while TRIM is high
    parameter real OFFSET_FF          = 10.0,      // fixed offset referred to Cx (switch injection)
    parameter real SNS_FF             = 600.0,     // SNS to ground besides Cx and the array
    parameter real GAIN_LOW_DB        = 69.0,      // op-amp DC gain, VOUT at 0.35 V
    parameter real GAIN_HIGH_DB       = 70.0,      // op-amp DC gain, VOUT at 1.29 V
    parameter real LOOP_CX_LOW_FF     = 100.0,     // Cx of the first phase 2 loop run
    parameter real LOOP_FC_LOW_MHZ    = 22.9,      // phase 2 loop crossover there
    parameter real LOOP_CX_HIGH_FF    = 1640.0,    // Cx of the second phase 2 loop run
    parameter real LOOP_FC_HIGH_MHZ   = 15.0,      // phase 2 loop crossover there
    parameter real SETTLE_CX_LOW_FF   = 1070.0,    // Cx of the first settling calibration
    parameter real SETTLE_CX_HIGH_FF  = 1826.0,    // Cx of the second settling calibration
    parameter real TAU_SCALE_LOW      = 1.0,       // settling time constant over 1 / (2 pi crossover)
    parameter real TAU_SCALE_HIGH     = 1.0,
    parameter real SLEW_LOW_V_PER_US  = 70.0,      // VOUT's slew rate in phase 2
    parameter real SLEW_HIGH_V_PER_US = 70.0,
    parameter real SLEW_END_LOW       = 1.0,       // error where slewing ends, over slew rate x time constant
    parameter real SLEW_END_HIGH      = 1.0,
    parameter real SETTLE_LAG_LOW_NS  = 2.0,       // phase 2 switches to the start of the slew
    parameter real SETTLE_LAG_HIGH_NS = 2.0,
    parameter real CORNER_LOW_NS      = 1.5,       // time constant of the corner from slew to settling
    parameter real CORNER_HIGH_NS     = 1.5,
    parameter real PHASE_DELAY_NS     = 12.4,      // CLK falling to the phase 2 switches
    parameter real CMP_OFFSET_MV      = 0.0,       // comparator trip above VR1
    parameter real CMP_DELAY_NS       = 1.5,       // CLK rising to CMP
    parameter real HOLD_NS            = 4.0        // VOUT kept after CLK rising
) (
    input  real        vdd,
    input  real        vss,
    input  real        vr1,
    input  real        vr2,
    input  logic       clk,
    input  real        cx_ff,
    output real        vout,
    input  logic [5:0] code,
    input  logic       trim,
    output logic       cmp
);

    localparam real PI = 3.141592653589793;
    localparam real ARRAY_FF = 63.0 * UNIT_FF + HALF_FF;

    // VOUT is recomputed on this grid from CLK falling, so an instant on it reads exactly.
    // Once VOUT is within 1 uV of its level the step widens to 1 ns, which keeps long
    // records fast and stays on the grid.
    localparam real STEP_NS = 0.25;
    localparam real SETTLED_STEP_NS = 1.0;
    localparam real SETTLED_V = 1.0e-6;

    real    clk_fall;
    real    target;
    real    settled;
    logic   half_charged;

    // DC gain between the two measured output levels, linear in dB
    function automatic real loop_gain(input real level);
        real fraction;
        fraction = (level - 0.35) / (1.29 - 0.35);
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;
        return 10.0 ** ((GAIN_LOW_DB + fraction * (GAIN_HIGH_DB - GAIN_LOW_DB)) / 20.0);
    endfunction

    function automatic real feedback_factor(input real cx);
        return CF_FF / (CF_FF + cx + ARRAY_FF + SNS_FF);
    endfunction

    // settled phase 2 output of one conversion
    function automatic real conversion_level(input real cx, input int unsigned bits, input logic half);
        real charge_ff;
        real ideal;
        real beta;
        charge_ff = cx + OFFSET_FF + (half ? HALF_FF : 0.0) - bits * UNIT_FF;
        ideal = charge_ff / CF_FF * (vr2 - vr1);
        beta = feedback_factor(cx);
        return vr1 + ideal / (1.0 + 1.0 / (loop_gain(vr1 + ideal) * beta));
    endfunction

    // phase 2 loop crossover, linear in beta between the two loop runs
    function automatic real crossover_mhz(input real cx);
        real beta_low;
        real beta_high;
        beta_low = feedback_factor(LOOP_CX_LOW_FF);
        beta_high = feedback_factor(LOOP_CX_HIGH_FF);
        return LOOP_FC_LOW_MHZ + (LOOP_FC_HIGH_MHZ - LOOP_FC_LOW_MHZ)
               * (feedback_factor(cx) - beta_low) / (beta_high - beta_low);
    endfunction

    // Held at the nearer calibration outside their span: carried linearly down to the
    // sweep's 100 fF, the corner's time constant turns negative and VOUT runs away.
    function automatic real between_settling_calibrations(input real low, input real high, input real cx);
        real share;
        share = (cx - SETTLE_CX_LOW_FF) / (SETTLE_CX_HIGH_FF - SETTLE_CX_LOW_FF);
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        return low + share * (high - low);
    endfunction

    function automatic real time_constant_ns(input real cx);
        return between_settling_calibrations(TAU_SCALE_LOW, TAU_SCALE_HIGH, cx)
               * 1.0e3 / (2.0 * PI * crossover_mhz(cx));
    endfunction

    // VOUT a time after CLK falling: at VR1 until the switches close and the lag has passed,
    // then slewing until the error is the slew end x slew rate x tau, then two exponentials
    // that leave the slew with its slope; a step too small to slew starts them from rest
    function automatic real phase2_level(input real level, input real elapsed_ns, input real cx);
        real tau_ns;
        real corner_ns;
        real slew;
        real error;
        real magnitude;
        real handover;
        real slewing_ns;
        real moving_ns;
        real after_ns;
        real fast;
        tau_ns = time_constant_ns(cx);
        corner_ns = between_settling_calibrations(CORNER_LOW_NS, CORNER_HIGH_NS, cx);
        slew = between_settling_calibrations(SLEW_LOW_V_PER_US, SLEW_HIGH_V_PER_US, cx) * 1.0e-3;
        error = level - vr1;
        magnitude = error > 0.0 ? error : -error;
        handover = between_settling_calibrations(SLEW_END_LOW, SLEW_END_HIGH, cx) * slew * tau_ns;
        moving_ns = elapsed_ns - PHASE_DELAY_NS
                    - between_settling_calibrations(SETTLE_LAG_LOW_NS, SETTLE_LAG_HIGH_NS, cx);
        if (moving_ns <= 0.0) return vr1;
        if (magnitude > handover) begin
            slewing_ns = (magnitude - handover) / slew;
            if (moving_ns < slewing_ns) return vr1 + (error > 0.0 ? slew : -slew) * moving_ns;
            after_ns = moving_ns - slewing_ns;
            fast = (slew - handover / tau_ns) * tau_ns * corner_ns / (tau_ns - corner_ns);
            return level - (error > 0.0 ? 1.0 : -1.0)
                   * ((handover - fast) * $exp(-after_ns / tau_ns) + fast * $exp(-after_ns / corner_ns));
        end
        return level - error * (tau_ns * $exp(-moving_ns / tau_ns) - corner_ns * $exp(-moving_ns / corner_ns))
               / (tau_ns - corner_ns);
    endfunction

    function automatic real clamp(input real level);
        if (level < vss) return vss;
        if (level > vdd) return vdd;
        return level;
    endfunction

    initial begin
        vout = 0.0;
        cmp = 1'b0;
        half_charged = 1'b0;
        clk_fall = 0.0;
        target = 0.0;
    end

    // end of phase 2: VOUT held for the ADC, the comparator decides
    always @(posedge clk) begin
        settled = clamp(phase2_level(target, $realtime - clk_fall, cx_ff));
        vout = settled;
        cmp <= #(CMP_DELAY_NS) trim && (settled - vr1) * 1.0e3 > CMP_OFFSET_MV;
        #(HOLD_NS) if (clk) vout = vr1;
    end

    // the comparator's latch is cleared while TRIM is low
    always @(negedge trim) cmp = 1'b0;

    // the half unit's charge is set by TRIM through phase 1
    always @(negedge clk) half_charged = trim;

    // phase 2: the code and the half unit step SNS, and VOUT settles towards its target
    always @(negedge clk) begin
        clk_fall = $realtime;
        while (!clk) begin
            target = conversion_level(cx_ff, code, half_charged);
            vout = clamp(phase2_level(target, $realtime - clk_fall, cx_ff));
            if (vout - target < SETTLED_V && target - vout < SETTLED_V) #(SETTLED_STEP_NS);
            else #(STEP_NS);
        end
    end

endmodule
