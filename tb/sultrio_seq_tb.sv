// Self-checking testbench of sultrio_seq against a state-table model
`timescale 1ns / 100fs

module sultrio_seq_tb;

    logic       tck, rst_n, test, en;
    logic       ring_en, force_en;
    logic [2:0] forced;
    logic [6:0] sel;

    sultrio_seq dut (
        .tck      (tck),
        .rst_n    (rst_n),
        .test     (test),
        .en       (en),
        .ring_en  (ring_en),
        .force_en (force_en),
        .\force   (forced),
        .sel      (sel)
    );

    // A B C of each test state
    function automatic logic [2:0] code(integer state);
        case (state)
            1: return 3'b101;
            2: return 3'b100;
            3: return 3'b110;
            4: return 3'b010;
            5: return 3'b011;
            6: return 3'b001;
            default: return 3'bxxx;
        endcase
    endfunction

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;

    // model: state 1 to 6, or 0 while it is not known
    integer model = 0;
    logic   checking = 1'b0;
    logic   visited [1:6];
    logic   reset_in [1:6];

    initial for (int k = 1; k <= 6; k++) begin
        visited[k] = 1'b0;
        reset_in[k] = 1'b0;
    end

    function automatic integer after(integer state);
        return state == 6 ? 1 : state + 1;
    endfunction

    always @(posedge tck)
        if (test === 1'b0 || rst_n === 1'b0)
            model = 1;
        else if (test === 1'b1 && rst_n === 1'b1 && model != 0)
            model = after(model);
        else
            model = 0;

    always @(test or rst_n)
        if (test === 1'b0 || rst_n === 1'b0)
            model = 1;
        else if (test !== 1'b1 || rst_n !== 1'b1)
            model = 0;

    function automatic logic [11:0] expected(integer state);
        logic [6:0] select;
        if (test === 1'b0)
            return {en, ~en, 3'b100, 7'b0};
        select = 7'b1000000;
        select[state - 1] = 1'b1;
        return {1'b0, 1'b1, code(state), select};
    endfunction

    function automatic string outputs();
        return $sformatf("ring_en=%b force_en=%b force=%b sel=%b", ring_en, force_en, forced, sel);
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= 30)
            $display("FAIL at %0.3f ns: %s (test=%b rst_n=%b en=%b model state %0d) %s",
                     $realtime, what, test, rst_n, en, model, outputs());
    endtask

    // Compare every output with the model every 0.25 ns. Stimulus moves on whole picoseconds
    // and the strobe sits half a picosecond later, so it always sees settled outputs.
    task automatic check();
        logic [11:0] want;
        if (!checking || model == 0 || test === 1'bx || test === 1'bz)
            return;
        if (test === 1'b0 && en !== 1'b0 && en !== 1'b1)
            return;
        want = expected(model);
        checks++;
        if ({ring_en, force_en, forced, sel} !== want)
            fail($sformatf("expected %b_%b_%b_%b", want[11], want[10], want[9:7], want[6:0]));
        else if (test === 1'b1)
            visited[model] = 1'b1;
        if (^forced === 1'bx || forced == 3'b000 || forced == 3'b111)
            fail("forced code with more than one branch on, or unknown");
    endtask

    initial begin
        #0.0005;
        forever begin
            check();
            #0.25;
        end
    end

    // a stimulus that waits on a stopped clock must not hang the run
    initial begin
        #50000;
        $fatal(1, "time-out at %0.3f ns", $realtime);
    end

    // tester clock, 50 MHz while running
    logic clock_on = 1'b0;
    initial forever begin
        #10;
        if (clock_on)
            tck = ~tck;
    end

    task automatic rising(integer count);
        repeat (count) @(posedge tck);
    endtask

    function automatic integer unknown_bits();
        logic [11:0] all;
        integer count = 0;
        all = {ring_en, force_en, forced, sel};
        for (int i = 0; i < 12; i++)
            if (all[i] !== 1'b0 && all[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // set the state flops to a code the stimulus cannot reach
    task automatic plant(logic [2:0] flops);
        case (flops)
            3'b000: begin
                force dut.a = 1'b0;
                force dut.b = 1'b0;
                force dut.c = 1'b0;
            end
            3'b111: begin
                force dut.a = 1'b1;
                force dut.b = 1'b1;
                force dut.c = 1'b1;
            end
            default: begin
                force dut.a = 1'bx;
                force dut.b = 1'bx;
                force dut.c = 1'bx;
            end
        endcase
        #0.001;
        release dut.a;
        release dut.b;
        release dut.c;
    endtask

    // Each reset starts from unknown inputs and flops. EN may stay unknown where it has no effect.
    task automatic reset_test(string name, logic tck_level, logic rst_n_level, logic test_level,
                              logic en_level);
        {tck, rst_n, test, en} = 4'bxxxx;
        #1 plant(3'bxxx);
        #1 {tck, rst_n, test, en} = {tck_level, rst_n_level, test_level, en_level};
        #5;
        if (unknown_bits() != 0) begin
            unknown_outputs += unknown_bits();
            $display("UNKNOWN after %s: %s", name, outputs());
        end
    endtask

    // a state change whose order against TCK is not defined must land on state 1 or 2
    task automatic settle_race(string name);
        #1;
        if (forced === 3'b101)
            model = 1;
        else if (forced === 3'b100)
            model = 2;
        else
            fail({name, ": neither state 1 nor state 2"});
        checking = 1'b1;
    endtask

    initial begin
        // reset from unknown inputs and flops
        #1;
        reset_test("TEST low, EN low", 1'bx, 1'bx, 1'b0, 1'b0);
        reset_test("TEST low, EN high", 1'bx, 1'bx, 1'b0, 1'b1);
        reset_test("TEST high, RST_N low", 1'bx, 1'b0, 1'b1, 1'bx);
        reset_test("TEST high, RST_N low, TCK low", 1'b0, 1'b0, 1'b1, 1'bx);
        reset_test("TEST high, RST_N low, TCK high", 1'b1, 1'b0, 1'b1, 1'bx);
        tck = 1'b0;
        #5 rst_n = 1'b1;
        #5;
        if (unknown_bits() != 0) begin
            unknown_outputs += unknown_bits();
            $display("UNKNOWN after RST_N released: %s", outputs());
        end
        test = 1'b0;
        en = 1'b0;
        #5;
        checking = 1'b1;

        // transmit: EN alone, TCK stopped and running, RST_N moving
        #13.417 en = 1'b1;
        #7.001 rst_n = 1'b0;
        #3.3 en = 1'b0;
        #2.2 rst_n = 1'b1;
        clock_on = 1'b1;
        rising(2);
        #4.129 en = 1'b1;
        #11.873 rst_n = 1'b0;
        #0.671 en = 1'b0;
        rising(1);
        #0.003 rst_n = 1'b1;
        #8.761 en = 1'b1;
        rising(2);
        #15.55 en = 1'b0;

        // test entry from EN low, two full cycles of states
        rising(1);
        #6.337 test = 1'b1;
        rising(13);
        #2.5;

        // EN is ignored in test mode
        #1.234 en = 1'b1;
        rising(1);
        #17.001 en = 1'b0;
        rising(1);
        #0.999 en = 1'b1;
        #0.002 en = 1'b0;

        // exit in state 4 with EN high, re-entry gives state 1
        rising(2);
        #9.876 en = 1'b1;
        #1.111 test = 1'b0;
        rising(2);
        #3.03 test = 1'b1;
        rising(7);

        // exit in state 5 with EN low
        rising(3);
        #12.345 en = 1'b0;
        #0.5 test = 1'b0;
        rising(1);
        #5.5 en = 1'b1;
        #2.0 en = 1'b0;

        // test entry from EN high
        #4.4 en = 1'b1;
        #3.141 test = 1'b1;
        rising(3);

        // RST_N asserted in every state
        for (int state = 1; state <= 6; state++) begin
            rising(1);
            #2.718 rst_n = 1'b0;
            #1.5 test = 1'b0;
            #1.5 test = 1'b1;
            #0.5 rst_n = 1'b1;
            rising(state - 1);
            #(3.0 + state * 1.111);
            if (model != state)
                fail($sformatf("state %0d expected before RST_N", state));
            rst_n = 1'b0;
            #0.001;
            if (model == 1 && forced === 3'b101)
                reset_in[state] = 1'b1;
            rising(1);
            #4.999 rst_n = 1'b1;
            rising(2);
        end
        for (int state = 1; state <= 6; state++)
            if (!reset_in[state])
                fail($sformatf("RST_N was not checked in state %0d", state));

        // releases 1 ps either side of a rising TCK
        rising(2);
        #5 rst_n = 1'b0;
        #14.999 rst_n = 1'b1;
        rising(3);
        #5 rst_n = 1'b0;
        @(posedge tck) #0.001 rst_n = 1'b1;
        rising(3);
        #5 test = 1'b0;
        #14.999 test = 1'b1;
        rising(3);
        #5 test = 1'b0;
        @(posedge tck) #0.001 test = 1'b1;
        rising(2);

        // releases on the very edge
        #5 rst_n = 1'b0;
        #15 checking = 1'b0;
        rst_n = 1'b1;
        settle_race("RST_N released on a TCK edge");
        rising(3);
        #5 test = 1'b0;
        #15 checking = 1'b0;
        test = 1'b1;
        settle_race("TEST raised on a TCK edge");
        rising(3);

        // assertions 1 ps either side of a rising TCK
        #18.999 rst_n = 1'b0;
        #0.002 rst_n = 1'b1;
        rising(2);
        #19.999 test = 1'b0;
        #0.002 test = 1'b1;
        rising(2);

        // TCK stopped in test mode, then running again
        clock_on = 1'b0;
        #100 en = 1'b1;
        #50 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        clock_on = 1'b1;
        rising(4);

        // the codes with three branches on return to state 1 at the next edge
        #5 checking = 1'b0;
        plant(3'b000);
        rising(1);
        #0.5 model = 1;
        checking = 1'b1;
        rising(2);
        #5 checking = 1'b0;
        plant(3'b111);
        rising(1);
        #0.5 model = 1;
        checking = 1'b1;
        rising(2);

        // back to transmit
        #7.7 test = 1'b0;
        rising(2);
        #3 en = 1'b0;
        rising(1);
        #5;

        for (int state = 1; state <= 6; state++)
            if (!visited[state])
                fail($sformatf("state %0d was never checked", state));
        if (checks < 1000)
            fail($sformatf("only %0d checks", checks));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
