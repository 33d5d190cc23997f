// =============================================================================
// vashi_tb.sv  load and supply stimulus around the VASHI model
// =============================================================================

`timescale 1ns / 1ps

module vashi_tb #(
    parameter real STEP_NS = 0.1
);

    // -------------------------------------------------------------------------
    // Stimulus settings
    // -------------------------------------------------------------------------

    real   stop_ns       = 8000.0;
    real   enable_ns     = 500.0;
    real   step_ns       = 6200.0;
    real   edge_ns       = 10.0;
    real   load_low      = 0.5e-3;
    real   load_high     = 10e-3;
    real   release_ns    = 1e12;
    real   load_release  = 50e-6;
    real   vin_start     = 1.8;
    real   vin_stop      = 1.8;
    real   sweep_from_ns = 0.0;
    real   record_ns     = 0.0;
    real   sample_ns     = 0.5;
    string out_file      = "model.dat";

    initial begin
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("enable_ns=%f", enable_ns));
        void'($value$plusargs("step_ns=%f", step_ns));
        void'($value$plusargs("edge_ns=%f", edge_ns));
        void'($value$plusargs("load_low=%f", load_low));
        void'($value$plusargs("load_high=%f", load_high));
        void'($value$plusargs("release_ns=%f", release_ns));
        void'($value$plusargs("load_release=%f", load_release));
        void'($value$plusargs("vin_start=%f", vin_start));
        void'($value$plusargs("vin_stop=%f", vin_stop));
        void'($value$plusargs("sweep_from_ns=%f", sweep_from_ns));
        void'($value$plusargs("record_ns=%f", record_ns));
        void'($value$plusargs("sample_ns=%f", sample_ns));
        void'($value$plusargs("out=%s", out_file));
    end

    // -------------------------------------------------------------------------
    // Model
    // -------------------------------------------------------------------------

    logic clk     = 1'b0;
    logic en      = 1'b0;
    logic load_on = 1'b0;
    real  i_bench = 0.0;
    real  vin     = 1.8;
    logic above, below;
    real  vout, vg;

    vashi_model #(.STEP_NS(STEP_NS)) dut (.*);

    // 10 MHz, first rise at 20 ns as in the transistor benches
    initial begin
        #20.5;
        forever begin
            clk = 1'b1;
            #50;
            clk = 1'b0;
            #50;
        end
    end

    // -------------------------------------------------------------------------
    // Loads, supply and record
    // -------------------------------------------------------------------------

    integer file;
    real    now, share, fall;

    initial begin
        #0;
        file = $fopen(out_file, "w");
        if (file == 0) begin
            $display("vashi_tb: cannot open %s", out_file);
            $fatal(1);
        end
        $fwrite(file, "time vout vg vref_lo vref_hi en iload above below\n");
        vin     = vin_start;
        i_bench = load_low;

        while ($realtime < stop_ns) begin
            #(STEP_NS);
            now = $realtime;
            en  = now >= enable_ns + 0.5;

            // load step, then its release
            share = (now - step_ns) / edge_ns;
            if (share < 0.0) share = 0.0;
            if (share > 1.0) share = 1.0;
            fall = (now - release_ns) / edge_ns;
            if (fall < 0.0) fall = 0.0;
            if (fall > 1.0) fall = 1.0;
            i_bench = load_low + share * (load_high - load_low) + fall * (load_release - load_high);

            if (now > sweep_from_ns && stop_ns > sweep_from_ns)
                vin = vin_start + (vin_stop - vin_start) * (now - sweep_from_ns)
                                  / (stop_ns - sweep_from_ns);

            if (now >= record_ns && $rtoi(now * 10.0 + 0.5) % $rtoi(sample_ns * 10.0 + 0.5) == 0)
                $fwrite(file, "%.10e %.7f %.7f %.6f %.6f %.3f %.6e %0d %0d\n",
                        now * 1e-9, vout, vg, dut.TAP_LO, dut.TAP_HI, en ? vin : 0.0,
                        i_bench, above, below);
        end
        $fclose(file);
        $finish;
    end

endmodule
