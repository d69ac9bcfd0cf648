// sram16x16 model testbench from a vector file

`timescale 1ns/1ps

module testbench;

    localparam real PERIOD = 20.0;

    logic CLK = 1'b0, RST_N = 1'b1, EN = 1'b0, WE = 1'b0;
    logic [3:0] A = '0;
    logic [15:0] D = '0;
    logic [2:0] TRIM = '0;
    logic [15:0] Q;

    sram16x16_model dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    initial begin
        string path;
        logic [8*8-1:0] kind;
        int file, count, code, address, word;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "testbench: no vector file, give +vectors=PATH");
        if (!$value$plusargs("trim=%d", code))
            $fatal(1, "testbench: no trim code, give +trim=CODE");
        TRIM = code;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "testbench: cannot open vector file %0s", path);

        // Pulse the reset before the first rising edge
        #(PERIOD / 20) RST_N = 1'b0;
        #(PERIOD / 5) RST_N = 1'b1;

        // Apply one operation a cycle, inputs moved at the falling edge
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %h %h\n", kind, address, word);
            if (count <= 0)
                continue;
            @(negedge CLK);
            EN = 1'b1;
            A = address;
            if (kind == "write" && count == 3) begin
                WE = 1'b1;
                D = word;
            end else if (kind == "read" && count == 3) begin
                WE = 1'b0;
                D = ~word;
            end else
                $fatal(1, "testbench: %0s: bad vector line starting %0s", path, kind);
        end
        $fclose(file);

        // Idle cycle, so the last read reaches its strobe
        @(negedge CLK);
        EN = 1'b0;
        @(negedge CLK);
        $display("testbench: done");
        $finish;
    end

endmodule
