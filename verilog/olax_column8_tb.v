// ============================================================================
// olax_column8_tb.v    array vectors on eight behavioural columns
// ============================================================================
`timescale 1ns / 1ps

module olax_column8_tb;

    // ------------------------------------------------------------------------
    // Cycle plan (ns), as olax::array::timing
    // ------------------------------------------------------------------------
    localparam real LEAD      = 2.0;
    localparam real CYCLE     = 4.0;
    localparam real WRITE_WL  = 0.3;
    localparam real VDD2_OFF  = 0.6;
    localparam real VDD2_ON   = 2.6;
    localparam real WRITE_END = 3.0;
    localparam real RELEASE   = 3.3;
    localparam real READ_WL   = 0.3;
    localparam real SAE_ON    = 1.3;
    localparam real READ_END  = 1.3;
    localparam real STROBE    = 2.6;
    localparam real SAE_OFF   = 3.0;
    localparam real PRECHARGE = 3.0;

    localparam ROWS    = 8;
    localparam COLUMNS = 8;
    localparam LIMIT   = 65536;

    // ------------------------------------------------------------------------
    // Columns
    // ------------------------------------------------------------------------
    reg  [7:0] wl1;
    reg  [7:0] wl2;
    reg  [7:0] vdd2;
    reg        pre;
    reg        we;
    reg        sae;
    reg  [7:0] d;
    wire [7:0] q;

    genvar column;
    generate
        for (column = 0; column < COLUMNS; column = column + 1) begin : columns
            olax_column8 model (
                .wl1  (wl1),
                .wl2  (wl2),
                .vdd2 (vdd2),
                .pre  (pre),
                .we   (we),
                .d    (d[column]),
                .sae  (sae),
                .q    (q[column])
            );
        end
    endgenerate

    // ------------------------------------------------------------------------
    // Vector file
    // ------------------------------------------------------------------------
    localparam BLANK = 0, COMMENT = 1, OP = 2, BEFORE_ROW = 3, ROW = 4,
               BEFORE_DATA = 5, DATA = 6, TAIL = 7;

    reg         cycle_read [0:LIMIT-1];
    reg   [2:0] cycle_row  [0:LIMIT-1];
    reg   [7:0] cycle_data [0:LIMIT-1];

    reg [8*1024-1:0] path;
    integer          file;
    integer          character;
    integer          previous;
    integer          state;
    integer          line;
    integer          cycles;
    integer          reads;
    integer          row;
    integer          length;
    reg              read;
    reg        [7:0] bits;
    reg        [7:0] written;
    reg              ends;
    reg              finished;

    function separator(input integer code);
        separator = code == 9 || code == 11 || code == 12 || code == 32;
    endfunction

    // Tcl's string trim also strips NUL at either end of a line.
    function trimmed(input integer code);
        trimmed = separator(code) || code == 0;
    endfunction

    task garbled;
        $fatal(1, "%0s:%0d: not a vector line", path, line);
    endtask

    // Lines end at LF, CR or CRLF, as Tcl reads a file in text mode.
    task read_vectors;
        begin
            if (!$value$plusargs("vectors=%s", path))
                path = "tests/cases/array_pattern.vec";
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "vector file %0s is missing", path);

            cycles   = 0;
            reads    = 0;
            written  = 8'b0;
            line     = 1;
            state    = BLANK;
            previous = -1;
            finished = 1'b0;
            character = $fgetc(file);
            while (!finished) begin
                ends = character == -1 || character == 10 || character == 13;
                if (character == 10 && previous == 13) begin
                    previous  = -1;
                    character = $fgetc(file);
                end else begin
                    case (state)
                        BLANK:
                            if (ends)
                                ;
                            else if (character == "#")
                                state = COMMENT;
                            else if (character == "W" || character == "R") begin
                                read  = character == "R";
                                state = OP;
                            end else if (!trimmed(character))
                                garbled;
                        COMMENT:
                            ;
                        OP:
                            if (separator(character))
                                state = BEFORE_ROW;
                            else
                                garbled;
                        BEFORE_ROW:
                            if (character >= "0" && character <= "9") begin
                                row   = character - "0";
                                state = ROW;
                            end else if (!separator(character))
                                garbled;
                        ROW:
                            if (character >= "0" && character <= "9") begin
                                if (row < ROWS)
                                    row = row * 10 + character - "0";
                            end else if (separator(character))
                                state = BEFORE_DATA;
                            else
                                garbled;
                        BEFORE_DATA:
                            if (character == "0" || character == "1") begin
                                bits[0] = character == "1";
                                length  = 1;
                                state   = DATA;
                            end else if (!separator(character))
                                garbled;
                        DATA:
                            if (character == "0" || character == "1") begin
                                if (length < COLUMNS)
                                    bits[length] = character == "1";
                                length = length + 1;
                            end else if (trimmed(character))
                                state = TAIL;
                            else if (!ends)
                                garbled;
                        TAIL:
                            if (!trimmed(character) && !ends)
                                garbled;
                    endcase

                    if (ends) begin
                        if (state == DATA || state == TAIL) begin
                            if (row >= ROWS || length != COLUMNS)
                                garbled;
                            if (read && !written[row])
                                $fatal(1, "%0s:%0d: row %0d is read before it is written",
                                       path, line, row);
                            if (cycles == LIMIT)
                                $fatal(1, "%0s: more than %0d cycles", path, LIMIT);
                            if (read)
                                reads = reads + 1;
                            else
                                written[row] = 1'b1;
                            cycle_read[cycles] = read;
                            cycle_row[cycles]  = row;
                            cycle_data[cycles] = bits;
                            cycles = cycles + 1;
                        end else if (state != BLANK && state != COMMENT)
                            garbled;
                        state = BLANK;
                        line  = line + 1;
                    end

                    if (character == -1)
                        finished = 1'b1;
                    else begin
                        previous  = character;
                        character = $fgetc(file);
                    end
                end
            end
            $fclose(file);
            if (reads == 0)
                $fatal(1, "vector file %0s holds no read", path);
        end
    endtask

    // ------------------------------------------------------------------------
    // Cycles
    // ------------------------------------------------------------------------
    integer index;
    integer bit;
    real    start;
    reg [8*COLUMNS-1:0] text;

    task wait_until(input real time_ns);
        if (time_ns > $realtime)
            #(time_ns - $realtime);
    endtask

    initial begin
        wl1  = 8'b0;
        wl2  = 8'b0;
        vdd2 = 8'hff;
        pre  = 1'b1;
        we   = 1'b0;
        sae  = 1'b0;
        d    = 8'b0;

        read_vectors;

        start = LEAD;
        for (index = 0; index < cycles; index = index + 1) begin
            row = cycle_row[index];
            wait_until(start);
            if (!cycle_read[index]) begin
                d   = cycle_data[index];
                we  = 1'b1;
                pre = 1'b0;
                wait_until(start + WRITE_WL);
                wl1[row] = 1'b1;
                wl2[row] = 1'b1;
                wait_until(start + VDD2_OFF);
                vdd2[row] = 1'b0;
                wait_until(start + VDD2_ON);
                vdd2[row] = 1'b1;
                wait_until(start + WRITE_END);
                wl1[row] = 1'b0;
                wl2[row] = 1'b0;
                wait_until(start + RELEASE);
                we  = 1'b0;
                pre = 1'b1;
            end else begin
                pre = 1'b0;
                wait_until(start + READ_WL);
                wl1[row] = 1'b1;
                wait_until(start + SAE_ON);
                sae      = 1'b1;
                wl1[row] = 1'b0;
                wait_until(start + STROBE);
                for (bit = 0; bit < COLUMNS; bit = bit + 1)
                    text[8*(COLUMNS-1-bit) +: 8] = q[bit] === 1'b1 ? "1" : q[bit] === 1'b0 ? "0" : "X";
                $display("R %0d %s", row, text);
                wait_until(start + SAE_OFF);
                sae = 1'b0;
                pre = 1'b1;
            end
            start = start + CYCLE;
        end
        wait_until(start);

        $display("column testbench: %0d reads of %0d cycles", reads, cycles);
        $finish(0);
    end

endmodule
