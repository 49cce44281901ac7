// ============================================================================
// directed_tb.v    timed events on one behavioural column
// ============================================================================
`timescale 1ns / 1ps

module directed_tb;

    reg  [7:0] wl1;
    reg  [7:0] wl2;
    reg  [7:0] vdd2;
    reg        pre;
    reg        we;
    reg        d;
    reg        sae;
    wire       q;

    olax_column8 model (
        .wl1  (wl1),
        .wl2  (wl2),
        .vdd2 (vdd2),
        .pre  (pre),
        .we   (we),
        .d    (d),
        .sae  (sae),
        .q    (q)
    );

    // Events are lines "TIME_PS NAME ROW VALUE" in time order. NAME is an
    // input, or stored or q, which print the stored bit of ROW or q. Probes
    // print 1 ps after their time, once the model has settled that step.
    reg [8*1024-1:0] path;
    reg [8*16-1:0]   name;
    integer          file;
    integer          fields;
    integer          time_ps;
    integer          row;
    integer          value;
    integer          events;

    initial begin
        wl1  = 8'b0;
        wl2  = 8'b0;
        vdd2 = 8'hff;
        pre  = 1'b1;
        we   = 1'b0;
        d    = 1'b0;
        sae  = 1'b0;

        if (!$value$plusargs("events=%s", path))
            $fatal(1, "no +events=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "event file %0s is missing", path);

        events = 0;
        fields = $fscanf(file, "%d %s %d %d\n", time_ps, name, row, value);
        while (fields == 4) begin
            if (time_ps < $realtime * 1000.0)
                $fatal(1, "event %0d is out of time order", events + 1);
            #((time_ps - $realtime * 1000.0) / 1000.0);
            case (name)
                "wl1":    wl1[row]  = value;
                "wl2":    wl2[row]  = value;
                "vdd2":   vdd2[row] = value;
                "pre":    pre       = value;
                "we":     we        = value;
                "d":      d         = value;
                "sae":    sae       = value;
                "stored": #0.001 $display("%0d stored %0d %b", time_ps, row, model.stored[row]);
                "q":      #0.001 $display("%0d q %b", time_ps, q);
                default:  $fatal(1, "event %0d names no line: %0s", events + 1, name);
            endcase
            events = events + 1;
            fields = $fscanf(file, "%d %s %d %d\n", time_ps, name, row, value);
        end
        if (fields != -1)
            $fatal(1, "event %0d is garbled", events + 1);
        $fclose(file);
        $display("directed: %0d events", events);
        $finish(0);
    end

endmodule
