// d_cosim takes its time step from this unit
`timescale 1ns / 1ps

module test_ctrl (
    input  logic ten,
    input  logic tck,
    input  logic tdi,
    output logic tdo,
    output logic iq_mode,
    output logic ptat_mode
);

    localparam logic [7:0] KEY = 8'hB2;
    localparam logic [3:0] KEY_LAST = 4'd7;
    localparam logic [3:0] MODE_FIRST = 4'd8;
    localparam logic [3:0] MODE_LAST = 4'd9;

    logic [6:0] key_shift;
    logic [3:0] bit_count;
    logic       key_match;
    logic       mode_msb;
    logic       done;

    assign key_match = ({key_shift, tdi} == KEY);

    // key, then two mode bits, then ignore tck until ten falls
    always_ff @(posedge tck or negedge ten) begin
        if (!ten) begin
            key_shift <= '0;
            bit_count <= '0;
            mode_msb  <= 1'b0;
            done      <= 1'b0;
            tdo       <= 1'b0;
            iq_mode   <= 1'b0;
            ptat_mode <= 1'b0;
        end else if (!done) begin
            bit_count <= bit_count + 4'd1;
            if (bit_count < KEY_LAST) begin
                key_shift <= {key_shift[5:0], tdi};
            end else if (bit_count == KEY_LAST) begin
                tdo  <= key_match;
                done <= !key_match;
            end else if (bit_count == MODE_FIRST) begin
                mode_msb <= tdi;
            end else if (bit_count == MODE_LAST) begin
                iq_mode   <= !mode_msb && tdi;
                ptat_mode <= mode_msb && !tdi;
                done      <= 1'b1;
            end
        end
    end

endmodule
