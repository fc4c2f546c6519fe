// Frolt sequencer

`timescale 1ns/1ps

module frolt_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic phi1,
    output logic phi1e,
    output logic phi2,
    output logic phi2e,
    output logic latch1,
    output logic latch2,
    output logic reset_out,
    output logic ramp_en,
    output logic pd_bias,
    output logic valid
);

    localparam logic [4:0] LAST_TICK = 5'd19;
    localparam logic [4:0] WAKE_TICKS = 5'd17;

    logic       hold_n;
    logic [1:0] pd_sync;
    logic       released;
    logic [4:0] wake_count;
    logic       running;
    logic [4:0] tick;
    logic       next_running;
    logic [4:0] next_tick;
    logic       latch1_due;
    logic       latch2_due;

    // Hold in power-down and reset
    assign hold_n = rst_n & ~pd;

    assign pd_bias = pd;
    assign valid = running;

    // Synchronise the release
    always_ff @(posedge clk or negedge hold_n) begin
        if (!hold_n)
            pd_sync <= 2'b11;
        else
            pd_sync <= {pd_sync[0], 1'b0};
    end

    assign released = !pd_sync[1];

    // Next tick of the frame
    always_comb begin
        next_running = running;
        next_tick = tick;
        if (running)
            next_tick = (tick == LAST_TICK) ? 5'd0 : tick + 5'd1;
        else if (released && wake_count == 5'd0)
            next_running = 1'b1;
    end

    // Count the wake delay, then the frame
    always_ff @(posedge clk or negedge hold_n) begin
        if (!hold_n) begin
            wake_count <= WAKE_TICKS;
            running <= 1'b0;
            tick <= 5'd0;
        end else begin
            // The count wraps once, as the frames start, and is not read after.
            // Leaving out a zero test keeps its path short at the slow corner.
            if (released && !running)
                wake_count <= wake_count - 5'd1;
            running <= next_running;
            tick <= next_tick;
        end
    end

    // Phases and strobes for the next tick, decoded from the present one so
    // that the next-tick logic stays off these paths at the slow corner. Each
    // range sits one tick before the phase table's, since a running frame's
    // next tick is the present one plus one.
    always_ff @(posedge clk or negedge hold_n) begin
        if (!hold_n) begin
            phi1 <= 1'b0;
            phi1e <= 1'b0;
            phi2 <= 1'b0;
            phi2e <= 1'b0;
            reset_out <= 1'b0;
            ramp_en <= 1'b0;
            latch1_due <= 1'b0;
            latch2_due <= 1'b0;
        end else begin
            phi1 <= running && tick <= 5'd8;
            phi1e <= running && tick <= 5'd7;
            phi2 <= running && tick >= 5'd10 && tick <= 5'd18;
            phi2e <= running && tick >= 5'd10 && tick <= 5'd17;
            reset_out <= running && tick == 5'd10;
            ramp_en <= running && tick >= 5'd11 && tick <= 5'd17;
            latch1_due <= running && (tick == 5'd8 || tick == 5'd9);
            latch2_due <= running && tick >= 5'd18;
        end
    end

    // Strobes on the falling edge, half a tick after each sampling edge.
    // They are decoded on the rising edge before, so the half-tick path holds
    // no logic. LATCH2 needs a running tick 19 before it, so the first frame
    // after a wake gets no short strobe in tick 0.
    always_ff @(negedge clk or negedge hold_n) begin
        if (!hold_n) begin
            latch1 <= 1'b0;
            latch2 <= 1'b0;
        end else begin
            latch1 <= latch1_due;
            latch2 <= latch2_due;
        end
    end

endmodule
