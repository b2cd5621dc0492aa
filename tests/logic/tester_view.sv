`timescale 1ns / 1ps

// what the tester sees of the analog part for given mode lines
module tester_view #(
    // core_bias of the extracted core at tt
    parameter real PTAT_COPY_UA = 0.942
) (
    input  logic iq_mode,
    input  logic ptat_mode,
    output logic pass_on,
    output logic test_driven,
    output real  test_current_ua
);

    always @* begin
        pass_on = !iq_mode;
        test_driven = ptat_mode;
        if (ptat_mode === 1'b1) begin
            test_current_ua = PTAT_COPY_UA;
        end else begin
            test_current_ua = 0.0;
        end
    end

endmodule
