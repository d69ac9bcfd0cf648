// sram16x16 sequencer

module sequencer (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        SAE,
    output logic        PRE_N,
    output logic        WL_EN,
    output logic        RD,
    output logic        WEN,
    output logic [3:0]  A_Q,
    output logic [15:0] D_Q
);

    logic control_clock, write_request, write_clock, data_clock;
    logic write_toggle, write_toggle_copy, write_active, write_active_half, write_active_delayed;
    logic read_toggle, read_toggle_copy, read_phase;
    logic read_q, read_clear_n;
    logic precharge_on, write_enable;

    // Buffer the clock for the cycle flops and the address. Its light load
    // keeps CLK to WL_EN short and A_Q ahead of WL_EN.
    (* keep *) sg13g2_buf_8 control_clock_buffer (.A(CLK), .X(control_clock));

    // Clock the write data only in a write, so a read leaves the 16 data
    // flops and D_Q still. The kit's gate latches the request while CLK is
    // low, so EN and WE can move during the high phase without a glitch.
    // Its window for a late WE is wider than the write toggle's, so a
    // marginal WE can load D without a write but never write without D.
    // The request has a cell of its own, so that synthesis does not merge
    // it into the write toggle's logic.
    (* keep *) sg13g2_and2_1 write_request_gate (.A(EN), .B(WE), .X(write_request));
    (* keep *) sg13g2_lgcp_1 data_clock_gate (.CLK(CLK), .GATE(write_request), .GCLK(write_clock));
    (* keep *) sg13g2_buf_4 data_clock_buffer (.A(write_clock), .X(data_clock));

    // Register the address
    always_ff @(posedge control_clock or negedge RST_N) begin
        if (!RST_N)
            A_Q <= '0;
        else if (EN)
            A_Q <= A;
    end

    // Register the write data
    always_ff @(posedge data_clock or negedge RST_N) begin
        if (!RST_N)
            D_Q <= '0;
        else
            D_Q <= D;
    end

    // Toggle at the rising edge
    always_ff @(posedge control_clock or negedge RST_N) begin
        if (!RST_N) begin
            write_toggle <= 1'b0;
            read_toggle  <= 1'b0;
        end else begin
            write_toggle <= write_toggle ^ (EN & WE);
            read_toggle  <= read_toggle ^ (EN & !WE);
        end
    end

    // Copy at the falling edge
    always_ff @(negedge control_clock or negedge RST_N) begin
        if (!RST_N) begin
            write_toggle_copy <= 1'b0;
            read_toggle_copy  <= 1'b0;
        end else begin
            write_toggle_copy <= write_toggle;
            read_toggle_copy  <= read_toggle;
        end
    end

    // Hold the read until sense enable
    assign read_clear_n = RST_N & !SAE;

    always_ff @(posedge control_clock or negedge read_clear_n) begin
        if (!read_clear_n)
            read_q <= 1'b0;
        else
            read_q <= EN & !WE;
    end

    // Place the output logic as kit cells, so that synthesis cannot
    // restructure it. Each XOR sees one input change per clock edge and
    // every gate after it sees inputs that move the same way, which keeps
    // the outputs free of glitches.

    // Decode the phases
    (* keep *) sg13g2_xor2_1 write_phase_gate (.A(write_toggle), .B(write_toggle_copy), .X(write_active));
    (* keep *) sg13g2_xor2_1 read_phase_gate (.A(read_toggle), .B(read_toggle_copy), .X(read_phase));

    // Hold the precharge off past the end of a write. In a read, read_q turns
    // the precharge off ahead of the phase XOR, whose delay depends on the
    // toggle's direction and would move the replica's start from cycle to cycle.
    // Two delay cells, because the wordlines fall about 0.5 ns after WL_EN
    // through the enable path of the row decoder.
    (* keep *) sg13g2_dlygate4sd3_1 precharge_delay_first (.A(write_active), .X(write_active_half));
    (* keep *) sg13g2_dlygate4sd3_1 precharge_delay_second (.A(write_active_half), .X(write_active_delayed));
    (* keep *) sg13g2_nor4_2 precharge_gate (
        .A(read_q), .B(write_active), .C(read_phase), .D(write_active_delayed), .Y(precharge_on)
    );
    (* keep *) sg13g2_inv_8 precharge_driver (.A(precharge_on), .Y(PRE_N));

    // Enable the write drivers only once the precharge is off
    (* keep *) sg13g2_nor2b_1 write_gate (.A(precharge_on), .B_N(write_active), .Y(write_enable));
    (* keep *) sg13g2_buf_8 write_driver (.A(write_enable), .X(WEN));

    // Enable the wordline
    (* keep *) sg13g2_or2_2 wordline_gate (.A(write_active), .B(read_q), .X(WL_EN));

    assign RD = read_q;

endmodule
