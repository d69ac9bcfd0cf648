// sram16x16 array and sense path, real-number model

`timescale 1ns/1ps

module sram_core (
    input  logic        PRE_N,
    input  logic        WL_EN,
    input  logic        RD,
    input  logic        WEN,
    input  logic [3:0]  A_Q,
    input  logic [15:0] D_Q,
    input  logic [2:0]  TRIM,
    output logic        SAE,
    output logic [15:0] Q
);

    localparam real STROBE = 4.0e-9;
    localparam int PARAMETERS = 19;

    // Parameters of one corner, in SI units
    real t_clk_wl_en;
    real t_wordline;
    real t_wordline_rise;
    real i_cell;
    real C_bl;
    real t_replica [0:7];
    real t_sae_width;
    real t_sense;
    real v_sense;
    real tau_sense;
    real t_q;
    real sigma_offset;

    logic [15:0] words [0:15];
    real offset [0:15];
    logic [PARAMETERS-1:0] given;

    // Values of the last read
    logic [15:0] word;
    logic [3:0] address;
    real t_start;
    real S;
    real t_launch;
    real t_sae;
    real t_window;
    real split;
    real t_deadline;
    real v_min;
    real t_ready;
    real input_v;
    real t_decide;

    function automatic string parameter_name(int index);
        case (index)
            0: return "t_clk_wl_en";
            1: return "t_wordline";
            2: return "i_cell";
            3: return "c_bl";
            12: return "t_sae_width";
            13: return "t_sense";
            14: return "v_sense";
            15: return "tau_sense";
            16: return "t_q";
            17: return "sigma_offset";
            18: return "t_wordline_rise";
            default: return $sformatf("t_replica_%0d", index - 4);
        endcase
    endfunction

    initial begin
        string path;
        logic [8*32-1:0] name;
        int file, count, seed, draw;
        real value;

        // Read the parameter file
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "sram_core: no parameter file, give +params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sram_core: cannot open parameter file %0s", path);
        given = '0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count <= 0)
                continue;
            if (count != 2)
                $fatal(1, "sram_core: %0s: no value after %0s", path, name);
            case (name)
                "t_clk_wl_en":  begin t_clk_wl_en = value;  given[0] = 1'b1; end
                "t_wordline":   begin t_wordline = value;   given[1] = 1'b1; end
                "i_cell":       begin i_cell = value;       given[2] = 1'b1; end
                "c_bl":         begin C_bl = value;         given[3] = 1'b1; end
                "t_replica_0":  begin t_replica[0] = value; given[4] = 1'b1; end
                "t_replica_1":  begin t_replica[1] = value; given[5] = 1'b1; end
                "t_replica_2":  begin t_replica[2] = value; given[6] = 1'b1; end
                "t_replica_3":  begin t_replica[3] = value; given[7] = 1'b1; end
                "t_replica_4":  begin t_replica[4] = value; given[8] = 1'b1; end
                "t_replica_5":  begin t_replica[5] = value; given[9] = 1'b1; end
                "t_replica_6":  begin t_replica[6] = value; given[10] = 1'b1; end
                "t_replica_7":  begin t_replica[7] = value; given[11] = 1'b1; end
                "t_sae_width":  begin t_sae_width = value;  given[12] = 1'b1; end
                "t_sense":      begin t_sense = value;      given[13] = 1'b1; end
                "v_sense":      begin v_sense = value;      given[14] = 1'b1; end
                "tau_sense":    begin tau_sense = value;    given[15] = 1'b1; end
                "t_q":          begin t_q = value;          given[16] = 1'b1; end
                "sigma_offset": begin sigma_offset = value; given[17] = 1'b1; end
                "t_wordline_rise": begin t_wordline_rise = value; given[18] = 1'b1; end
                default:
                    $fatal(1, "sram_core: %0s: unknown parameter %0s", path, name);
            endcase
        end
        $fclose(file);
        for (int index = 0; index < PARAMETERS; index++)
            if (!given[index])
                $fatal(1, "sram_core: %0s: parameter %0s is missing", path, parameter_name(index));

        // Draw one offset a column
        seed = 1;
        void'($value$plusargs("seed=%d", seed));
        for (int column = 0; column < 16; column++) begin
            draw = $dist_normal(seed, 0, 1000000);
            offset[column] = sigma_offset * draw / 1.0e6;
        end

        SAE = 1'b0;
        Q = '0;
        for (int row = 0; row < 16; row++)
            words[row] = '0;
    end

    function automatic real sense_delay(real input_v);
        return t_sense + tau_sense * $ln(v_sense / (input_v > 0 ? input_v : -input_v));
    endfunction

    // Write the addressed row
    always @* begin
        if (WL_EN && WEN)
            words[A_Q] = D_Q;
    end

    // Read at the rising RD
    always @(posedge RD) begin
        t_start = $realtime * 1.0e-9;
        word = words[A_Q];
        address = A_Q;

        // Sense enable from the replica
        t_launch = t_start + t_clk_wl_en;
        t_sae = t_launch + t_replica[TRIM];
        SAE <= #((t_sae - t_start) * 1.0e9) 1'b1;
        SAE <= #((t_sae + t_sae_width - t_start) * 1.0e9) 1'b0;

        // Bitline slope
        S = i_cell / C_bl;

        // Split at SAE
        t_window = t_replica[TRIM] - t_wordline - t_wordline_rise;
        split = S * t_window;

        // Smallest input resolved by the strobe
        t_deadline = t_start + STROBE - t_q;
        if (t_sae + t_sae_width < t_deadline)
            t_deadline = t_sae + t_sae_width;
        v_min = v_sense * $exp(-(t_deadline - t_sae - t_sense) / tau_sense);

        // Decide each column after its own sense delay
        t_ready = t_sae;
        for (int column = 0; column < 16; column++) begin
            input_v = (word[column] ? split : -split) - offset[column];
            if (input_v > v_min || input_v < -v_min) begin
                t_decide = t_sae + sense_delay(input_v) + t_q;
                Q[column] <= #((t_decide - t_start) * 1.0e9) input_v > 0;
                if (t_decide > t_ready)
                    t_ready = t_decide;
            end
        end

        // Report at the strobe
        #(STROBE * 1.0e9);
        $display("read address=%0d q=%04h access_ns=%.3f split_mv=%.1f", address, Q,
                 (t_ready - t_start) * 1.0e9, split * 1.0e3);
    end

endmodule
