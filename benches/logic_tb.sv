// =============================================================================
// logic_tb.sv  self-checking testbench of the test-control logic
// =============================================================================

module logic_tb;

    logic en, sel1, sel0;
    logic s_vbe, s_ptat, s_vref, s_gnd, buf_en, buf_enb;

    int checks          = 0;
    int failures        = 0;
    int unknown_outputs = 0;

    bgr_testctl dut (
        .en      (en),
        .sel1    (sel1),
        .sel0    (sel0),
        .s_vbe   (s_vbe),
        .s_ptat  (s_ptat),
        .s_vref  (s_vref),
        .s_gnd   (s_gnd),
        .buf_en  (buf_en),
        .buf_enb (buf_enb)
    );

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    // Select levels of the reset test, unknown first as at power-up
    localparam logic [0:3] LEVELS = 4'bxz01;

    // The six orders of the pins (2 is EN, 1 SEL1, 0 SEL0). A function stands
    // in for a constant array, which Icarus 12 and 13 do not initialise.
    function automatic int order_pin(input int order, input int place);
        logic [5:0] pins;
        case (order)
            0:       pins = {2'd2, 2'd1, 2'd0};
            1:       pins = {2'd2, 2'd0, 2'd1};
            2:       pins = {2'd1, 2'd2, 2'd0};
            3:       pins = {2'd1, 2'd0, 2'd2};
            4:       pins = {2'd0, 2'd2, 2'd1};
            default: pins = {2'd0, 2'd1, 2'd2};
        endcase
        return pins[4 - 2 * place +: 2];
    endfunction

    // -------------------------------------------------------------------------
    // Truth table
    // -------------------------------------------------------------------------
    // Outputs in the order s_vbe s_ptat s_vref s_gnd buf_en buf_enb. With EN
    // low the buffer is off and its input is grounded, as in bgr_testdec.
    function automatic logic [5:0] expected(input logic [2:0] pins);
        if (pins[2] == 1'b0)
            return 6'b0001_01;
        case (pins[1:0])
            2'b00:   return 6'b1000_10;
            2'b01:   return 6'b0100_10;
            2'b10:   return 6'b0010_10;
            default: return 6'b0001_10;
        endcase
    endfunction

    function automatic logic [5:0] outputs();
        return {s_vbe, s_ptat, s_vref, s_gnd, buf_en, buf_enb};
    endfunction

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic check_state(input string step);
        logic [5:0] seen;
        logic [5:0] want;
        seen = outputs();
        want = expected({en, sel1, sel0});
        checks++;
        if (seen !== want || $countones(seen[5:2]) > 1) begin
            failures++;
            $display("logic_tb: %s: EN SEL1 SEL0 %b%b%b gives %b, table %b",
                     step, en, sel1, sel0, seen, want);
        end
    endtask

    // EN low with the selects at every level. An unknown output counts apart
    // from a known but wrong one.
    task automatic reset_test();
        logic [5:0] seen;
        logic [5:0] want;
        bit wrong;
        en = 1'b0;
        for (int high = 0; high < 4; high++) begin
            for (int low = 0; low < 4; low++) begin
                sel1 = LEVELS[high];
                sel0 = LEVELS[low];
                #1;
                seen  = outputs();
                want  = expected(3'b000);
                wrong = (buf_en !== 1'b0) || (buf_enb !== 1'b1);
                for (int bit_index = 0; bit_index < 6; bit_index++) begin
                    if ($isunknown(seen[bit_index]))
                        unknown_outputs++;
                    else if (seen[bit_index] !== want[bit_index])
                        wrong = 1;
                end
                checks++;
                if ($isunknown(seen) || wrong)
                    $display("logic_tb: reset with SEL1 SEL0 %b%b gives %b, table %b",
                             sel1, sel0, seen, want);
                if (wrong)
                    failures++;
            end
        end
    endtask

    // Every pair of pin states, and every order of the pins that differ. The
    // state is checked after each single pin change.
    task automatic transition_test();
        bit done [64];
        logic [2:0] pins;
        int key;
        for (int from = 0; from < 8; from++) begin
            for (int to = 0; to < 8; to++) begin
                foreach (done[index])
                    done[index] = 0;
                for (int order = 0; order < 6 && from != to; order++) begin

                    // Orders that differ only in pins that stay put are run once
                    key = 0;
                    for (int place = 0; place < 3; place++)
                        if (((from ^ to) >> order_pin(order, place)) & 1)
                            key = key * 4 + order_pin(order, place) + 1;

                    if (!done[key]) begin
                        done[key] = 1;
                        pins = from[2:0];
                        {en, sel1, sel0} = pins;
                        #1;
                        check_state($sformatf("start %03b toward %03b", from[2:0], to[2:0]));
                        for (int place = 0; place < 3; place++) begin
                            if (((from ^ to) >> order_pin(order, place)) & 1) begin
                                pins[order_pin(order, place)] = to[order_pin(order, place)];
                                {en, sel1, sel0} = pins;
                                #1;
                                check_state($sformatf("%03b to %03b", from[2:0], to[2:0]));
                            end
                        end
                    end
                end
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        reset_test();
        transition_test();
        $display("logic_tb summary: checks %0d failures %0d unknown_outputs %0d",
                 checks, failures, unknown_outputs);
        $finish(0);
    end

endmodule
