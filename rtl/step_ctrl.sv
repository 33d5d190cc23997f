// =============================================================================
// step_ctrl.sv  load-step test controller with settling count
// =============================================================================

module step_ctrl #(
    parameter int HOLD_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       above,
    input  logic       below,
    output logic       load_on,
    output logic [7:0] count,
    output logic       overflow,
    output logic       flag,
    output logic       done
);

    // -------------------------------------------------------------------------
    // Declarations
    // -------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE,
        RUN,
        HOLD,
        FREEZE,
        RELEASE
    } state_t;

    localparam int SYNC_STAGES = 2;

    state_t     state;
    logic [1:0] below_sync;
    logic       below_seen;
    logic [1:0] lag;
    logic [3:0] hold_count;
    logic       armed;
    logic       trip;
    logic       trip_set;
    logic [1:0] flag_sync;

    wire below_s = below_sync[1];
    wire reentry = below_seen && !below_s;

    // -------------------------------------------------------------------------
    // Comparator synchroniser
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            below_sync <= '0;
        else
            below_sync <= {below_sync[0], below};
    end

    // -------------------------------------------------------------------------
    // Test sequence
    // -------------------------------------------------------------------------

    // Counting starts SYNC_STAGES cycles late to remove the synchroniser's
    // latency, so count is the number of whole clock periods from load_on's
    // edge to below's fall.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            load_on    <= 1'b0;
            armed      <= 1'b0;
            done       <= 1'b0;
            count      <= '0;
            overflow   <= 1'b0;
            below_seen <= 1'b0;
            lag        <= '0;
            hold_count <= '0;
        end else if (start) begin
            state      <= RUN;
            load_on    <= 1'b1;
            armed      <= 1'b1;
            done       <= 1'b0;
            count      <= '0;
            overflow   <= 1'b0;
            below_seen <= 1'b0;
            lag        <= 2'(SYNC_STAGES);
            hold_count <= '0;
        end else begin
            case (state)
                RUN: begin
                    below_seen <= below_seen || below_s;
                    if (reentry) begin
                        state <= HOLD;
                    end else if (lag != 0) begin
                        lag <= lag - 1'b1;
                    end else if (count == 8'hff) begin
                        overflow <= 1'b1;
                        armed    <= 1'b0;
                        state    <= FREEZE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Pump overrun after re-entry, with the flag still armed
                HOLD: begin
                    hold_count <= hold_count + 1'b1;
                    if (hold_count == 4'(HOLD_CYCLES - 1)) begin
                        armed <= 1'b0;
                        state <= FREEZE;
                    end
                end

                // The flag is frozen one cycle before load_on falls, so the
                // release overshoot of this test can never set it.
                FREEZE: begin
                    load_on <= 1'b0;
                    state   <= RELEASE;
                end

                // done waits until the frozen flag is through its synchroniser
                RELEASE: begin
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Upper comparator trip flag
    // -------------------------------------------------------------------------

    // above sets the flag asynchronously, so a trip shorter than a clock period
    // is caught. The synchroniser below resolves a set that lands on a clk edge.
    assign trip_set = above && armed;

    always_ff @(posedge clk or negedge rst_n or posedge trip_set) begin
        if (!rst_n)
            trip <= 1'b0;
        else if (trip_set)
            trip <= 1'b1;
        else if (start)
            trip <= 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            flag_sync <= '0;
        else
            flag_sync <= {flag_sync[0], trip};
    end

    assign flag = flag_sync[1];

endmodule
