`timescale 1ns / 1ps

module test_ctrl_reset_tb;

    localparam logic [7:0] KEY = 8'hB2;
    localparam real HALF_PERIOD = 50.0;

    // pins are unknown until DVDD is up
    logic ten_driver;
    logic float_driver;
    logic tck_driver;
    logic tdi_driver;

    // a tester pin, and a pin that only the pull-down holds once released
    wire ten;
    wire ten_float;
    wire tck;
    wire tdi;
    assign ten = ten_driver;
    assign ten_float = float_driver;
    assign tck = tck_driver;
    assign tdi = tdi_driver;
    pulldown (ten_float);

    wire tdo;
    wire iq_mode;
    wire ptat_mode;
    wire float_tdo;
    wire float_iq_mode;
    wire float_ptat_mode;

    test_ctrl driven (
        .ten(ten),
        .tck(tck),
        .tdi(tdi),
        .tdo(tdo),
        .iq_mode(iq_mode),
        .ptat_mode(ptat_mode)
    );

    test_ctrl floating (
        .ten(ten_float),
        .tck(tck),
        .tdi(tdi),
        .tdo(float_tdo),
        .iq_mode(float_iq_mode),
        .ptat_mode(float_ptat_mode)
    );

    int unknown = 0;
    int checks = 0;

    task automatic count_unknown(input string where);
        check_outputs(where, "driven ten", {tdo, iq_mode, ptat_mode});
        check_outputs(where, "floating ten", {float_tdo, float_iq_mode, float_ptat_mode});
    endtask

    task automatic check_outputs(input string where, input string pin, input logic [2:0] outputs);
        checks += 3;
        for (int i = 0; i < 3; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        end
        if ($isunknown(outputs)) begin
            $display("UNKNOWN %s, %s at %0t ns: tdo, iq_mode, ptat_mode %b",
                     where, pin, $time, outputs);
        end
    endtask

    task automatic clock_bit(input logic value, input string where);
        tdi_driver = value;
        #(HALF_PERIOD);
        tck_driver = 1'b1;
        #1;
        count_unknown({where, ", after the rising edge"});
        #(HALF_PERIOD - 1);
        tck_driver = 1'b0;
    endtask

    task automatic send(input logic [15:0] bits, input int count, input string where);
        for (int i = count - 1; i >= 0; i--) clock_bit(bits[i], where);
    endtask

    initial begin
        // power-up: the tester drives its pin low, the other is released to the pull-down
        #(HALF_PERIOD);
        ten_driver = 1'b0;
        float_driver = 1'bz;
        #1;
        count_unknown("power-up");

        // tck and tdi floating or unknown while ten is low
        tck_driver = 1'bz;
        tdi_driver = 1'bz;
        #(HALF_PERIOD);
        count_unknown("tck and tdi floating");
        for (int i = 0; i < 4; i++) begin
            tck_driver = 1'bx;
            tdi_driver = 1'bx;
            #(HALF_PERIOD);
            tck_driver = 1'bz;
            #(HALF_PERIOD);
            count_unknown("tck and tdi unknown");
        end
        tck_driver = 1'b0;
        tdi_driver = 1'b0;
        #(HALF_PERIOD);

        // every mode on the driven pin, with tck running beside the floating one
        for (int mode = 0; mode < 4; mode++) begin
            string where;
            where = $sformatf("mode %02b", mode[1:0]);
            ten_driver = 1'b1;
            #1;
            count_unknown({where, ", ten raised"});
            #(HALF_PERIOD - 1);
            send({6'h0, KEY, mode[1:0]}, 10, where);
            send(16'h5a5a, 16, {where, ", extra edges"});
            ten_driver = 1'b0;
            #1;
            count_unknown({where, ", ten dropped"});
            #(HALF_PERIOD - 1);
        end

        // a wrong key, then reset
        ten_driver = 1'b1;
        #(HALF_PERIOD);
        send({6'h0, ~KEY, 2'b01}, 10, "wrong key");
        ten_driver = 1'b0;
        #1;
        count_unknown("wrong key, ten dropped");
        #(HALF_PERIOD - 1);

        // the tester takes the floating pin into every mode and lets go of it
        for (int mode = 0; mode < 4; mode++) begin
            string where;
            where = $sformatf("released in mode %02b", mode[1:0]);
            float_driver = 1'b1;
            #(HALF_PERIOD);
            send({6'h0, KEY, mode[1:0]}, 10, where);
            float_driver = 1'bz;
            #1;
            count_unknown(where);
            tck_driver = 1'bz;
            tdi_driver = 1'bz;
            #(HALF_PERIOD);
            count_unknown({where, ", tck and tdi floating"});
            tck_driver = 1'b0;
            tdi_driver = 1'b0;
            #(HALF_PERIOD);
        end

        // released in the middle of the key
        float_driver = 1'b1;
        #(HALF_PERIOD);
        send({11'h0, KEY[7:3]}, 5, "released in the key");
        float_driver = 1'bz;
        #1;
        count_unknown("released in the key");
        #(HALF_PERIOD - 1);
        send({6'h0, KEY, 2'b10}, 10, "key on the released pin");

        $display("checks: %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // bound on simulated time
    initial begin
        #1ms;
        $display("simulation did not finish");
        $fatal(1);
    end

endmodule
