// =============================================================================
// vashi_model.sv  real-number model of the VASHI gate loop
// =============================================================================

`timescale 1ns / 1ps

module vashi_model #(
    // integration step; the records take a coarser one, checked against this
    parameter real STEP_NS = 0.1
) (
    input  logic clk,
    input  logic en,
    input  logic load_on,
    input  real  i_bench,
    input  real  vin,
    output logic above,
    output logic below,
    output real  vout,
    output real  vg
);

`include "vashi_params.svh"

    // -------------------------------------------------------------------------
    // Integration step and fixed loads
    // -------------------------------------------------------------------------

    // forward Euler, by default at 0.1 ns, about a tenth of the loop time
    // constant at 10 mA
    localparam real STEP         = STEP_NS * 1e-9;
    localparam real C_LOAD       = 200e-12;
    localparam real BENCH_KNEE   = 0.2;
    localparam real VOUT_NOMINAL = 1.2;
    localparam int  DELAY_SLOTS  = 4096;

    // -------------------------------------------------------------------------
    // Device curves
    // -------------------------------------------------------------------------

    function automatic real softplus(input real x);
        if (x > 40.0)
            return x;
        return $ln(1.0 + $exp(x));
    endfunction

    // EKV forward and reverse currents of the pass pfet, source and bulk on vin
    // The fitted terms hold only up to some tens of mA, so a soft ceiling keeps
    // a far larger load from being met.
    function automatic real pass_current(input real vsg, input real vsd);
        real pinch, forward, reverse, core;
        pinch   = (vsg - PASS_VT) / PASS_N;
        forward = softplus(pinch / (2.0 * UT));
        reverse = softplus((pinch - vsd) / (2.0 * UT));
        core    = PASS_IS * (forward * forward - reverse * reverse) * (1.0 + PASS_LAMBDA * vsd);
        return core / $sqrt(1.0 + (core / PASS_LIMIT) ** 2);
    endfunction

    // gate capacitance to vin, linear in vg between the two coupling runs
    function automatic real gate_capacitance(input real gate);
        real fraction;
        fraction = (gate - VG_LIGHT) / (VG_FULL - VG_LIGHT);
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;
        return CG_LIGHT + fraction * (CG_FULL - CG_LIGHT) + C_VG_WIRE;
    endfunction

    // replica demand bent smoothly into the mirror limit
    function automatic real limited(input real demand, input real limit, input real knee);
        real ratio;
        if (demand <= 0.0)
            return 0.0;
        ratio = demand / limit;
        return limit * ratio / ((1.0 + ratio ** knee) ** (1.0 / knee));
    endfunction

    // output conductance and compliance of a pump current source
    function automatic real output_factor(input real headroom, input real slope,
                                          input real knee);
        real h;
        h = (headroom > 0.0) ? headroom : 0.0;
        return (1.0 + slope * h) * (1.0 - $exp(-h / knee));
    endfunction

    // one assist output, proportional past its threshold with a soft onset,
    // and bent into its limit
    function automatic real assist_current(input real overdrive, input real width,
                                           input real gain, input real limit,
                                           input real knee);
        return limited(gain * width * softplus(overdrive / width), limit, knee);
    endfunction

    // an assist output's magnitude rises by at most most in one step
    function automatic real rise_toward(input real level, input real target, input real most);
        return (target < level + most) ? target : level + most;
    endfunction

    function automatic real test_current(input real level);
        real v;
        v = (level > 0.0) ? level : 0.0;
        return v * (LOAD_G1 + v * (LOAD_G2 + v * LOAD_G3));
    endfunction

    function automatic real bench_current(input real demand, input real level);
        real scale;
        scale = (level > 0.0) ? level / BENCH_KNEE : 0.0;
        if (scale > 1.0) scale = 1.0;
        return demand * scale;
    endfunction

    // -------------------------------------------------------------------------
    // Phases
    // -------------------------------------------------------------------------

    logic sync       = 1'b0;
    logic enabled    = 1'b0;
    logic both       = 1'b0;
    int   phi1_count = 0;
    logic clk_gap;
    logic phi1, phi2;
    logic live1, live2;

    always @(posedge clk or negedge en)
        if (!en) {enabled, sync} <= 2'b00;
        else     {enabled, sync} <= {sync, 1'b1};

    assign #(PHASE_GAP_NS) clk_gap = clk;

    assign phi1 = clk  &  clk_gap & enabled;
    assign phi2 = !clk & !clk_gap & enabled;

    // comparators go live on the third phi2, after three auto-zeroes of A
    always @(posedge phi1 or negedge en)
        if (!en)                 phi1_count <= 0;
        else if (phi1_count < 3) phi1_count <= phi1_count + 1;

    always @(posedge phi2 or negedge en)
        if (!en)                  both <= 1'b0;
        else if (phi1_count >= 3) both <= 1'b1;

    assign live1 = both & !phi1;
    assign live2 = both & !phi2;

    // -------------------------------------------------------------------------
    // Dead-zone comparators
    // -------------------------------------------------------------------------

    logic high_raw, low_raw;
    logic high_seen, low_seen;

    // Input crossings take the decision delays. Each comparator's auto-zero
    // falls inside its own masked phase, so only the mask is modelled.
    assign #(HI_ASSERT_NS, HI_RELEASE_NS) high_seen = high_raw & en;
    assign #(LO_ASSERT_NS, LO_RELEASE_NS) low_seen  = low_raw & en;

    assign above = (live1 | live2) & high_seen;
    assign below = (live1 | live2) & low_seen;

    // -------------------------------------------------------------------------
    // Start-up latch
    // -------------------------------------------------------------------------

    // full down current from enable until below first falls or above rises
    logic armed = 1'b0;
    logic start = 1'b1;

    always @(posedge below or negedge en)
        if (!en) armed <= 1'b0;
        else     armed <= 1'b1;

    always @(negedge below or posedge above or negedge en)
        if (!en)                             start <= 1'b1;
        else if (above || (armed && !below)) start <= 1'b0;

    // -------------------------------------------------------------------------
    // Test load gate
    // -------------------------------------------------------------------------

    logic load_gate;
    real  load_level;

    assign #(LOAD_DELAY_NS) load_gate = load_on;

    // -------------------------------------------------------------------------
    // Gate loop
    // -------------------------------------------------------------------------

    real  vin_last;
    logic first = 1'b1;
    real i_pass, i_load, i_clamp, i_gate, i_replica, i_down, i_up;
    real droop_out, droop_vg, release_out, release_vg;
    real droop_out_rise, droop_vg_rise, release_out_rise, release_vg_rise;
    real target_droop_out, target_droop_vg, target_release_out, target_release_vg;

    // Delay lines of the assist targets, one slot for each integration step.
    // Each delay is rounded to a whole step.
    real droop_out_line[DELAY_SLOTS], droop_vg_line[DELAY_SLOTS];
    real release_out_line[DELAY_SLOTS], release_vg_line[DELAY_SLOTS];
    int  slot = 0;
    int  droop_lag, release_lag;
    real c_gate, c_out, determinant, drive_out, drive_gate;
    real dv_out, dv_gate;

    initial begin
        vout       = 0.0;
        vg         = 0.0;
        vin_last   = 0.0;
        load_level = 0.0;
        high_raw   = 1'b0;
        low_raw    = 1'b0;

        droop_out    = 0.0;
        droop_vg     = 0.0;
        release_out  = 0.0;
        release_vg   = 0.0;
        droop_out_rise   = DROOP_OUT_LIMIT * STEP_NS / DROOP_RISE_NS;
        droop_vg_rise    = DROOP_VG_LIMIT * STEP_NS / DROOP_RISE_NS;
        release_out_rise = RELEASE_OUT_LIMIT * STEP_NS / RELEASE_RISE_NS;
        release_vg_rise  = RELEASE_VG_LIMIT * STEP_NS / RELEASE_RISE_NS;
        droop_lag    = $rtoi(DROOP_DELAY_NS / STEP_NS + 0.5);
        release_lag  = $rtoi(RELEASE_DELAY_NS / STEP_NS + 0.5);
        if (droop_lag >= DELAY_SLOTS || release_lag >= DELAY_SLOTS)
            $fatal(1, "assist delay longer than %0d steps", DELAY_SLOTS);
        for (int index = 0; index < DELAY_SLOTS; index++) begin
            droop_out_line[index]   = 0.0;
            droop_vg_line[index]    = 0.0;
            release_out_line[index] = 0.0;
            release_vg_line[index]  = 0.0;
        end

        forever begin
            #(STEP_NS);

            // the run starts disabled, with the gate already on vin
            if (first) begin
                vg       = vin;
                vin_last = vin;
                first    = 1'b0;
            end

            // loads
            if (load_gate) load_level = load_level + STEP_NS / LOAD_EDGE_NS;
            else           load_level = load_level - STEP_NS / LOAD_EDGE_NS;
            if (load_level > 1.0) load_level = 1.0;
            if (load_level < 0.0) load_level = 0.0;
            i_load = bench_current(i_bench, vout) + load_level * test_current(vout);

            // start clamp sinks up to its limit while vout is below its detector
            i_clamp = 0.0;
            if (en && vout < CLAMP_DETECT) begin
                i_clamp = CLAMP_CONDUCTANCE * vout;
                if (i_clamp > CLAMP_LIMIT) i_clamp = CLAMP_LIMIT;
            end

            i_pass = pass_current(vin - vg, vin - vout);

            // pump, scaled from the replica at the nominal output level
            i_replica = pass_current(vin - vg, vin - VOUT_NOMINAL);
            i_down = start ? START_DOWN : limited(DN_RATIO * i_replica, DN_LIMIT, DN_KNEE) + DN_FLOOR;
            i_up   = limited(UP_RATIO * i_replica, UP_LIMIT, UP_KNEE) + UP_FLOOR;
            i_down = i_down * output_factor(vg, DN_SLOPE, DN_HEADROOM);
            i_up   = i_up   * output_factor(vin - vg, UP_SLOPE, UP_HEADROOM);
            i_gate = en ? GATE_LEAK : 0.0;
            if (en && (below || start)) i_gate = i_gate - i_down;
            if (en && above)            i_gate = i_gate + i_up;

            // Assists, both held off while the start-up latch is set. The droop
            // half sources into vout and sinks from vg, the release half shunts
            // vout and sources into vg. Each half's outputs follow their static
            // curves after a delay of their own, rising by at most their limit in
            // one rise time and falling at once.
            target_droop_out   = 0.0;
            target_droop_vg    = 0.0;
            target_release_out = 0.0;
            target_release_vg  = 0.0;
            if (en && !start) begin
                target_droop_out   = assist_current(DROOP_THRESHOLD - vout, DROOP_WIDTH,
                                                    DROOP_OUT_GAIN, DROOP_OUT_LIMIT,
                                                    DROOP_OUT_KNEE);
                target_droop_vg    = assist_current(DROOP_THRESHOLD - vout, DROOP_WIDTH,
                                                    DROOP_VG_GAIN, DROOP_VG_LIMIT,
                                                    DROOP_VG_KNEE);
                target_release_out = assist_current(vout - RELEASE_THRESHOLD, RELEASE_WIDTH,
                                                    RELEASE_OUT_GAIN, RELEASE_OUT_LIMIT,
                                                    RELEASE_OUT_KNEE);
                target_release_vg  = assist_current(vout - RELEASE_THRESHOLD, RELEASE_WIDTH,
                                                    RELEASE_VG_GAIN, RELEASE_VG_LIMIT,
                                                    RELEASE_VG_KNEE);
            end
            droop_out_line[slot]   = target_droop_out;
            droop_vg_line[slot]    = target_droop_vg;
            release_out_line[slot] = target_release_out;
            release_vg_line[slot]  = target_release_vg;
            target_droop_out   = droop_out_line[(slot - droop_lag + DELAY_SLOTS) % DELAY_SLOTS];
            target_droop_vg    = droop_vg_line[(slot - droop_lag + DELAY_SLOTS) % DELAY_SLOTS];
            target_release_out = release_out_line[(slot - release_lag + DELAY_SLOTS) % DELAY_SLOTS];
            target_release_vg  = release_vg_line[(slot - release_lag + DELAY_SLOTS) % DELAY_SLOTS];
            slot = (slot + 1) % DELAY_SLOTS;

            droop_out   = rise_toward(droop_out,   target_droop_out,   droop_out_rise);
            droop_vg    = rise_toward(droop_vg,    target_droop_vg,    droop_vg_rise);
            release_out = rise_toward(release_out, target_release_out, release_out_rise);
            release_vg  = rise_toward(release_vg,  target_release_vg,  release_vg_rise);
            i_gate = i_gate - droop_vg + release_vg;

            // charge balance of vout and vg, with Cg returned to vin
            c_out  = C_LOAD + C_VOUT_WIRE;
            c_gate = gate_capacitance(vg);
            drive_out = (i_pass - i_load - i_clamp + droop_out - release_out) * STEP;
            if (!en) begin
                // gate clamped to vin while disabled
                dv_gate = vin - vin_last;
                dv_out  = (drive_out + CC * dv_gate) / (c_out + CC);
            end else begin
                drive_gate  = i_gate * STEP + c_gate * (vin - vin_last);
                determinant = (c_out + CC) * (CC + c_gate) - CC * CC;
                dv_out  = (drive_out * (CC + c_gate) + CC * drive_gate) / determinant;
                dv_gate = (drive_gate * (c_out + CC) + CC * drive_out) / determinant;
            end
            vout     = vout + dv_out;
            vg       = vg + dv_gate;
            vin_last = vin;

            high_raw = vout > VREF_HI;
            low_raw  = vout < VREF_LO;
        end
    end

endmodule
