// Searches the tuning code upward from 0 on each trigger and holds the first code that reaches the target.
// A 100 ps precision, because the co-simulation shim flags a time reversal whenever ngspice
// rejects a step of more than one tick after Icarus has advanced, and such steps are a few ps.
`timescale 1ns/100ps

module power_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trigger,
    input  logic       reached,
    input  logic       rf_en,
    output logic [2:0] code,
    output logic       search,
    output logic       locked,
    output logic       clear
);

    logic       rf_meta, rf_sync;
    logic       trigger_q;
    logic [2:0] code_q;
    logic       search_q, locked_q;
    logic       capture;

    // A trigger that is high now and was low at the last counter edge. From its rise to the capture
    // edge the code lines sit at 0 and the detector is held at the trip level, so the port falls
    // before the search starts rather than after it.
    assign capture = rf_sync && trigger && !trigger_q;

    // SYNCHRONISER AND TRIGGER EDGE
    // trigger_q stays low until rf_en is synchronised, so a trigger held high across reset or the
    // start of a burst is captured once the loop may run.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rf_meta   <= 1'b0;
            rf_sync   <= 1'b0;
            trigger_q <= 1'b0;
        end else begin
            rf_meta   <= rf_en;
            rf_sync   <= rf_meta;
            trigger_q <= rf_sync && trigger;
        end
    end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q   <= 3'd0;
            search_q <= 1'b0;
            locked_q <= 1'b0;
        end else if (!rf_sync) begin
            code_q   <= 3'd0;
            search_q <= 1'b0;
            locked_q <= 1'b0;
        end else if (capture) begin
            code_q   <= 3'd0;
            search_q <= 1'b1;
            locked_q <= 1'b0;
        end else if (search_q) begin
            if (reached || code_q == 3'd7) begin
                search_q <= 1'b0;
                locked_q <= 1'b1;
            end else begin
                code_q <= code_q + 3'd1;
            end
        end
    end

    // OUTPUTS
    assign code   = (rf_sync && !capture) ? code_q : 3'd0;
    assign search = rf_sync && search_q;
    assign locked = rf_sync && locked_q && !capture;
    assign clear  = capture;

endmodule
