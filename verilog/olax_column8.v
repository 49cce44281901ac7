// ============================================================================
// olax_column8.v    behavioural column of eight olax bit cells
// ============================================================================
`timescale 1ns / 1ps

module olax_column8 (
    input  wire [7:0] wl1,
    input  wire [7:0] wl2,
    input  wire [7:0] vdd2,
    input  wire       pre,
    input  wire       we,
    input  wire       d,
    input  wire       sae,
    output reg        q
);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    reg [7:0] stored;       // QL of each row
    reg [7:0] window;       // WL1 and WL2 both high
    reg [7:0] data;         // last data driven in the window
    reg [7:0] landed;       // that data was driven while VDD2 was low
    reg [7:0] spoiled;      // illegal state since the last clean hold
    reg       bitline;      // split held on the bitlines, x when none
    reg       precharged;   // no split since the precharge was last on
    reg       sae_before;
    reg       pending;

    integer   row;
    integer   selected;
    integer   reader;
    reg       wl2_any;
    reg       unknown;
    reg       both;

    initial begin
        stored     = 8'bx;
        window     = 8'b0;
        data       = 8'bx;
        landed     = 8'b0;
        spoiled    = 8'b0;
        bitline    = 1'bx;
        precharged = 1'b0;
        sae_before = 1'b0;
        q          = 1'bx;
        pending   <= 1'b1;
    end

    // The inputs are judged once per time step, after every change of that
    // step has landed, so edges at one instant count as simultaneous and the
    // result does not depend on the order in which a testbench drives them.
    always @(wl1 or wl2 or vdd2 or pre or we or d or sae)
        pending <= 1'b1;

    always @(posedge pending) begin
        pending <= 1'b0;

        // selected rows
        selected = 0;
        reader   = -1;
        wl2_any  = 1'b0;
        unknown  = 1'b0;
        for (row = 0; row < 8; row = row + 1) begin
            if (wl1[row] !== 1'b0 || wl2[row] !== 1'b0) begin
                selected = selected + 1;
                reader   = row;
            end
            if (wl2[row] !== 1'b0)
                wl2_any = 1'b1;
            if (^{wl1[row], wl2[row], vdd2[row]} === 1'bx)
                unknown = 1'b1;
        end

        // cells
        for (row = 0; row < 8; row = row + 1) begin
            both = wl1[row] === 1'b1 && wl2[row] === 1'b1;

            if (both && !window[row]) begin
                window[row] = 1'b1;
                data[row]   = 1'bx;
                landed[row] = 1'b0;
            end

            // New data on the bitlines must itself be driven while VDD2 is
            // low before it counts as written. Against the precharge the
            // driver may or may not win, so that data is unknown.
            if (window[row] && we !== 1'b0 && pre !== 1'b0) begin
                data[row]   = 1'bx;
                landed[row] = 1'b0;
            end else if (window[row] && we !== 1'b0) begin
                if (we !== 1'b1 || d !== data[row]) begin
                    data[row]   = we === 1'b1 ? d : 1'bx;
                    landed[row] = 1'b0;
                end
                if (we === 1'b1 && vdd2[row] === 1'b0)
                    landed[row] = 1'b1;
            end

            if (window[row] && !both) begin
                window[row] = 1'b0;
                stored[row] = landed[row] && !spoiled[row] ? data[row] : 1'bx;
            end

            // illegal states
            if ((vdd2[row] !== 1'b1 && !both)
                    || ^{wl1[row], wl2[row], vdd2[row]} === 1'bx
                    || ((wl1[row] !== 1'b0 || wl2[row] !== 1'b0) && selected > 1)) begin
                stored[row]  = 1'bx;
                spoiled[row] = 1'b1;
            end

            if (wl1[row] === 1'b0 && wl2[row] === 1'b0 && vdd2[row] === 1'b1)
                spoiled[row] = 1'b0;
        end

        // bitlines
        // A split left by a write or an earlier read is too large for the
        // read current to reverse before SAE, so only a row that agrees
        // with it reads without a precharge between.
        if (pre === 1'b1 && we === 1'b0) begin
            bitline    = 1'bx;
            precharged = 1'b1;
        end else if (pre === 1'b0 && we === 1'b1) begin
            bitline    = d;
            precharged = 1'b0;
        end else if (pre === 1'b0 && we === 1'b0) begin
            if (selected > 1 || wl2_any || unknown) begin
                bitline    = 1'bx;
                precharged = 1'b0;
            end else if (selected == 1) begin
                if (vdd2[reader] === 1'b1 && (precharged || bitline === stored[reader]))
                    bitline = stored[reader];
                else
                    bitline = 1'bx;
                precharged = 1'b0;
            end
        end else begin
            bitline    = 1'bx;
            precharged = 1'b0;
        end

        // sense amplifier
        if (sae === 1'b1 && sae_before !== 1'b1)
            q = pre === 1'b0 && we === 1'b0 ? bitline : 1'bx;
        else if (sae !== 1'b1)
            q = 1'bx;
        sae_before = sae;
    end

endmodule
