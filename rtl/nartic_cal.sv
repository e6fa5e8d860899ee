// =============================================================================
// nartic_cal.sv             comparator trim search at power-up
// =============================================================================

module nartic_cal (
    input  logic       clk,
    input  logic       rstn,
    input  logic       cmp,
    output logic       dout,
    output logic       caldone,
    output logic       cal,
    output logic [3:0] trim
);

    localparam logic [3:0] SETTLE_CYCLES  = 4'd3;
    localparam logic [3:0] FINAL_CYCLE    = SETTLE_CYCLES + 4'd4;
    localparam logic [3:0] HANDOVER_CYCLE = FINAL_CYCLE + 4'd1;

    logic [1:0] reset_sync;
    logic [1:0] cmp_sync;
    logic [3:0] divider;
    logic [3:0] cycle;
    logic [3:0] trial;
    logic       run;
    logic       active;
    logic       slow_tick;
    logic       cmp_sampled;

    // Reset release
    // RSTN is asserted asynchronously, and its release is brought onto CLK so
    // that the divider never starts on a metastable edge.
    always_ff @(posedge clk or negedge rstn)
        if (!rstn)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1] && !caldone;

    // Comparator sample
    always_ff @(posedge clk or negedge rstn)
        if (!rstn)
            cmp_sync <= 2'b00;
        else if (run)
            cmp_sync <= {cmp_sync[0], cmp};

    assign cmp_sampled = cmp_sync[1];

    // Divide by 16
    // The divider and every state register are enabled by run only, so the
    // logic stops on the clock edge that raises CALDONE.
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            active  <= 1'b0;
            divider <= 4'd0;
        end else if (run) begin
            active <= 1'b1;
            if (active)
                divider <= divider + 4'd1;
        end

    assign slow_tick = active && divider == 4'd15;

    // Successive approximation
    // The first slow cycles hold the MSB trial while the shorted inputs and
    // the DAC settle, then one bit is decided at the end of each slow cycle.
    // The final code is held for one more cycle with CAL high, so the
    // comparator settles on it.
    //
    // Hand-over
    // CAL falls one slow cycle ahead of CALDONE. The comparator presets its
    // output high as hysteresis returns, and DOUT must not follow CMP before
    // that, or it pulses low at CALDONE whenever the final code reads low.
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            cycle   <= 4'd0;
            trial   <= 4'b0000;
            trim    <= 4'b1000;
            cal     <= 1'b0;
            caldone <= 1'b0;
        end else if (run) begin
            if (!active) begin
                cal   <= 1'b1;
                trial <= 4'b1000;
                trim  <= 4'b1000;
            end else if (slow_tick) begin
                cycle <= cycle + 4'd1;
                if (cycle >= SETTLE_CYCLES && trial != 4'b0000) begin
                    trim  <= (cmp_sampled ? trim & ~trial : trim) | trial >> 1;
                    trial <= trial >> 1;
                end else if (cycle == FINAL_CYCLE)
                    cal <= 1'b0;
                else if (cycle == HANDOVER_CYCLE)
                    caldone <= 1'b1;
            end
        end

    // Data output
    assign dout = caldone ? cmp : 1'b1;

endmodule
