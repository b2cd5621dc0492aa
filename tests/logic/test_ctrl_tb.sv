`timescale 1ns / 1ps

module test_ctrl_tb;

    localparam logic [7:0] KEY = 8'hB2;
    localparam real PTAT_COPY_UA = 0.942;

    // 10 MHz, the fastest tester clock
    localparam real HALF_PERIOD = 50.0;

    logic ten;
    logic tck = 1'b0;
    logic tdi = 1'b0;
    logic tdo;
    logic iq_mode;
    logic ptat_mode;

    logic pass_on;
    logic test_driven;
    real  test_current_ua;

    test_ctrl dut (
        .ten(ten),
        .tck(tck),
        .tdi(tdi),
        .tdo(tdo),
        .iq_mode(iq_mode),
        .ptat_mode(ptat_mode)
    );

    tester_view #(.PTAT_COPY_UA(PTAT_COPY_UA)) view (
        .iq_mode(iq_mode),
        .ptat_mode(ptat_mode),
        .pass_on(pass_on),
        .test_driven(test_driven),
        .test_current_ua(test_current_ua)
    );

    int failures = 0;
    int checks = 0;

    // bits clocked in since ten rose
    logic sent [0:9];
    int   sent_count = 0;

    function automatic logic [7:0] sent_key();
        logic [7:0] key;
        for (int i = 0; i < 8; i++) key[7 - i] = sent[i];
        return key;
    endfunction

    task automatic expect_outputs(output logic tdo_want, output logic iq_want,
                                  output logic ptat_want);
        tdo_want = 1'b0;
        iq_want = 1'b0;
        ptat_want = 1'b0;
        if (ten && sent_count >= 8 && sent_key() == KEY) begin
            tdo_want = 1'b1;
            if (sent_count >= 10) begin
                iq_want = !sent[8] && sent[9];
                ptat_want = sent[8] && !sent[9];
            end
        end
    endtask

    task automatic check(input string where);
        logic tdo_want, iq_want, ptat_want;
        real current_want;

        expect_outputs(tdo_want, iq_want, ptat_want);
        current_want = ptat_want ? PTAT_COPY_UA : 0.0;
        checks++;

        if (tdo !== tdo_want || iq_mode !== iq_want || ptat_mode !== ptat_want) begin
            failures++;
            $display("FAIL %s at %0t ns: tdo, iq_mode, ptat_mode %b %b %b, expected %b %b %b",
                     where, $time, tdo, iq_mode, ptat_mode, tdo_want, iq_want, ptat_want);
        end
        if (iq_mode === 1'b1 && ptat_mode === 1'b1) begin
            failures++;
            $display("FAIL %s at %0t ns: both mode lines high", where, $time);
        end
        if (pass_on !== !iq_want || test_driven !== ptat_want
            || test_current_ua != current_want) begin
            failures++;
            $display("FAIL %s at %0t ns: pass gate %b, TEST %b at %0.3f uA, expected %b, %b at %0.3f uA",
                     where, $time, pass_on, test_driven, test_current_ua,
                     !iq_want, ptat_want, current_want);
        end
    endtask

    // tdi moves on the falling edge and is disturbed while tck is high
    task automatic clock_bit(input logic value, input string where);
        tdi = value;
        #(HALF_PERIOD - 1);
        check({where, ", before the rising edge"});
        #1;
        tck = 1'b1;
        if (ten && sent_count < 10) sent[sent_count] = value;
        if (ten) sent_count++;
        #1;
        check({where, ", after the rising edge"});
        tdi = !value;
        #(HALF_PERIOD - 1);
        tck = 1'b0;
        #1;
        check({where, ", after the falling edge"});
    endtask

    task automatic send(input logic [15:0] bits, input int count, input string where);
        for (int i = count - 1; i >= 0; i--) clock_bit(bits[i], where);
    endtask

    task automatic raise_ten(input string where);
        ten = 1'b1;
        sent_count = 0;
        #1;
        check({where, ", ten raised"});
        #(HALF_PERIOD - 1);
    endtask

    task automatic drop_ten(input string where);
        ten = 1'b0;
        sent_count = 0;
        #1;
        check({where, ", ten dropped"});
        #(HALF_PERIOD - 1);
        check({where, ", in reset"});
    endtask

    // key and mode, then the tester reads the analog part
    task automatic enter_mode(input logic [1:0] mode, input string where);
        raise_ten(where);
        send({8'h00, KEY}, 8, where);
        send({14'h0, mode}, 2, where);
        if (tdo !== 1'b1) begin
            failures++;
            $display("FAIL %s: TDO low after the key", where);
        end
        case (mode)
            2'b01: if (pass_on !== 1'b0 || test_current_ua != 0.0) begin
                failures++;
                $display("FAIL %s: pass gate not off in the quiescent-current mode", where);
            end
            2'b10: if (pass_on !== 1'b1 || test_current_ua != PTAT_COPY_UA) begin
                failures++;
                $display("FAIL %s: no PTAT copy on TEST", where);
            end
            default: if (pass_on !== 1'b1 || test_current_ua != 0.0) begin
                failures++;
                $display("FAIL %s: not in normal operation", where);
            end
        endcase
    endtask

    logic [7:0] wrong_keys [$];
    int seed = 20261224;

    initial begin
        // ten is unknown until DVDD is up, and its fall resets the registers
        #(HALF_PERIOD);
        ten = 1'b0;
        #(HALF_PERIOD);
        check("power-up with ten low");
        send({6'h0, KEY, 2'b10}, 10, "key and mode with ten low");
        send(16'hffff, 16, "tck with ten low");

        // every mode, extra tck edges, return to normal
        for (int mode = 0; mode < 4; mode++) begin
            string where;
            where = $sformatf("mode %02b", mode[1:0]);
            enter_mode(mode[1:0], where);
            send(16'h0000, 16, {where, ", extra edges, tdi low"});
            send(16'hffff, 16, {where, ", extra edges, tdi high"});
            send({KEY, 2'b01, 6'h0}, 16, {where, ", key and mode again"});
            send({KEY, 2'b10, 6'h0}, 16, {where, ", key and other mode again"});
            drop_ten(where);
            send({6'h0, KEY, 2'b01}, 10, {where, ", returned to normal"});
        end

        // wrong keys: every one-bit error, then others
        for (int i = 0; i < 8; i++) wrong_keys.push_back(KEY ^ (8'h01 << i));
        wrong_keys.push_back(8'h00);
        wrong_keys.push_back(8'hff);
        wrong_keys.push_back(~KEY);
        // the key sent LSB first
        wrong_keys.push_back(8'h4d);
        wrong_keys.push_back(KEY >> 1);
        wrong_keys.push_back(KEY << 1);
        foreach (wrong_keys[k]) begin
            string where;
            where = $sformatf("wrong key %02h", wrong_keys[k]);
            raise_ten(where);
            send({8'h00, wrong_keys[k]}, 8, where);
            send(16'h0001, 2, {where, ", mode 01"});
            send({KEY, 2'b10, 6'h0}, 16, {where, ", right key afterwards"});
            send(16'hffff, 12, {where, ", extra edges"});
            drop_ten(where);
            enter_mode(2'b10, {where, ", right key after ten fell"});
            drop_ten({where, ", right key after ten fell"});
        end

        // ten falling after every number of bits
        for (int count = 0; count <= 10; count++) begin
            string where;
            where = $sformatf("ten falling after %0d bits", count);
            raise_ten(where);
            send({6'h0, KEY, 2'b01} >> (10 - count), count, where);
            drop_ten(where);
            enter_mode(2'b10, {where, ", then the PTAT mode"});
            drop_ten({where, ", then the PTAT mode"});
        end

        // ten falling in the middle of a tck pulse
        raise_ten("ten falling with tck high");
        send({8'h00, KEY}, 8, "ten falling with tck high");
        tdi = 1'b0;
        #(HALF_PERIOD);
        tck = 1'b1;
        sent[8] = 1'b0;
        sent_count++;
        #(HALF_PERIOD / 2);
        drop_ten("ten falling with tck high");
        tck = 1'b0;
        enter_mode(2'b01, "ten falling with tck high, then the quiescent-current mode");
        drop_ten("ten falling with tck high, then the quiescent-current mode");

        // random sequences, about half of them starting with the key
        for (int n = 0; n < 300; n++) begin
            string where;
            logic [15:0] bits;
            int count;
            where = $sformatf("random sequence %0d", n);
            bits = 16'($random(seed));
            count = int'($unsigned($random(seed)) % 17);
            if (bits[0]) bits[15:8] = KEY;
            if (bits[1]) bits[15:8] = bits[15:8] ^ (8'h01 << bits[4:2]);
            raise_ten(where);
            send(bits >> (16 - count), count, where);
            drop_ten(where);
        end

        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // bound on simulated time
    initial begin
        #20ms;
        $display("simulation did not finish");
        $fatal(1);
    end

endmodule
