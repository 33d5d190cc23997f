// =============================================================================
// step_ctrl_cosim.sv  step_ctrl with vector ports for d_cosim
// =============================================================================

// The vectors are ascending because the d_cosim shim maps the first pin of the
// instance to the leftmost bit. in[0] and out[0] are then the first pins.
/* verilator lint_off ASCRANGE */
module step_ctrl_cosim (
    input  logic [0:4]  in,
    output logic [0:11] out
);
/* verilator lint_on ASCRANGE */

    logic [7:0] count;

    step_ctrl controller (
        .clk      (in[0]),
        .rst_n    (in[1]),
        .start    (in[2]),
        .below    (in[3]),
        .above    (in[4]),
        .load_on  (out[0]),
        .flag     (out[1]),
        .overflow (out[2]),
        .done     (out[3]),
        .count    (count)
    );

    // count LSB first
    for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : count_bits
        assign out[4 + bit_index] = count[bit_index];
    end

endmodule
