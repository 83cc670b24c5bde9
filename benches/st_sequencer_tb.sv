`timescale 1ns/1ps

// strongarm comparator with an sr latch, which decides on the rising strobe and holds until the next
module comparator_model #(
    parameter real DECISION_DELAY = 0.4
) (
    input  logic clk,
    input  logic lna_larger,
    output logic out
);

    // unknown until the first strobe, as at power-up
    initial out = 1'bx;

    always @(posedge clk) out <= #(DECISION_DELAY) lna_larger;

endmodule


module st_sequencer_tb;

    // edges counted from the one that samples the start bit
    localparam int REFERENCE_STROBE = 8;
    localparam int ENABLE_RISE = 9;
    localparam int WAIT_CYCLES = 24;
    localparam int VERDICT_STROBE = ENABLE_RISE + WAIT_CYCLES;
    localparam int VERDICT_LATCH = VERDICT_STROBE + 1;
    localparam int NEXT_START = VERDICT_LATCH + 1;

    localparam logic [7:0] OPCODE_TEST = 8'hA5;
    localparam real PERIOD_100MHZ = 10.0;
    localparam real PERIOD_25MHZ = 40.0;
    localparam real RESET_SETTLE = 0.01;
    localparam int PLAN_SIZE = 256;
    localparam int PRINTED_FAILURES = 40;

    logic clk = 1'b0;
    logic rst_n;
    logic sdi = 1'b0;
    logic first_decision = 1'b0;
    logic second_decision = 1'b1;
    logic lna_larger;
    logic cmp_out;
    logic st_en;
    logic cmp_clk;
    logic pass;
    logic done;
    real period = PERIOD_100MHZ;

    st_sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .sdi(sdi),
        .cmp_out(cmp_out),
        .st_en(st_en),
        .cmp_clk(cmp_clk),
        .pass(pass),
        .done(done)
    );

    comparator_model comparator (
        .clk(cmp_clk),
        .lna_larger(lna_larger),
        .out(cmp_out)
    );

    // the switch puts the tone on the lna path only while st_en is high
    assign lna_larger = st_en ? second_decision : first_decision;

    always #(period / 2) clk = ~clk;

    int edge_index = 0;
    always @(posedge clk) edge_index = edge_index + 1;

    // failures
    int failures = 0;
    string case_name = "start";

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL %s: %s (%0.2f ns, edge %0d)", case_name, message, $realtime, edge_index);
    endtask

    // expected outputs, from the tests the stimulus declares
    int plan_start [PLAN_SIZE];
    logic plan_verdict [PLAN_SIZE];
    int plan_count = 0;

    task automatic expect_test(input int start, input logic verdict);
        if (plan_count == PLAN_SIZE) begin
            fail("test plan full");
        end else begin
            plan_start[plan_count] = start;
            plan_verdict[plan_count] = verdict;
            plan_count++;
        end
    endtask

    function automatic logic [3:0] expected_outputs(input int n);
        logic expected_st_en = 1'b0;
        logic expected_cmp_clk = 1'b0;
        logic expected_pass = 1'b0;
        logic expected_done = 1'b0;
        int k;
        for (int i = 0; i < plan_count; i++) begin
            if (plan_start[i] <= n) begin
                k = n - plan_start[i];
                if (k >= VERDICT_LATCH) begin
                    expected_st_en = 1'b0;
                    expected_cmp_clk = 1'b0;
                    expected_pass = plan_verdict[i];
                    expected_done = 1'b1;
                end else if (k >= REFERENCE_STROBE) begin
                    expected_st_en = k >= ENABLE_RISE;
                    expected_cmp_clk = k == REFERENCE_STROBE || k == VERDICT_STROBE;
                    expected_pass = 1'b0;
                    expected_done = 1'b0;
                end
            end
        end
        return {expected_st_en, expected_cmp_clk, expected_pass, expected_done};
    endfunction

    function automatic string outputs_text(input logic [3:0] outputs);
        return $sformatf("st_en %b cmp_clk %b pass %b done %b", outputs[3], outputs[2], outputs[1], outputs[0]);
    endfunction

    // every cycle, halfway between rising edges
    bit checking = 1'b0;
    int checked_cycles = 0;

    always @(negedge clk) begin
        if (checking) begin
            checked_cycles++;
            if ({st_en, cmp_clk, pass, done} !== expected_outputs(edge_index))
                fail($sformatf("%s, expected %s", outputs_text({st_en, cmp_clk, pass, done}),
                               outputs_text(expected_outputs(edge_index))));
        end
    end

    // strobes and the wait between st_en and the verdict strobe
    int reference_strobes = 0;
    int verdict_strobes = 0;
    int enable_edge = 0;
    realtime enable_time = 0;

    always @(posedge st_en) begin
        enable_edge = edge_index;
        enable_time = $realtime;
    end

    always @(posedge cmp_clk) begin
        if (st_en === 1'b1) begin
            verdict_strobes++;
            if (edge_index - enable_edge != WAIT_CYCLES)
                fail($sformatf("verdict strobe %0d cycles after st_en rose, expected %0d",
                               edge_index - enable_edge, WAIT_CYCLES));
            if ($realtime - enable_time < WAIT_CYCLES * period - 0.001
                    || $realtime - enable_time > WAIT_CYCLES * period + 0.001)
                fail($sformatf("verdict strobe %0.3f ns after st_en rose, expected %0.3f ns",
                               $realtime - enable_time, WAIT_CYCLES * period));
        end else begin
            reference_strobes++;
        end
    end

    // stimulus tasks start and end on a falling edge, where sdi for the next rising edge is driven
    task automatic idle(input int cycles);
        repeat (cycles) begin
            sdi = 1'b0;
            @(negedge clk);
        end
    endtask

    task automatic idle_until(input int last_edge);
        while (edge_index < last_edge) begin
            sdi = 1'b0;
            @(negedge clk);
        end
    endtask

    // the start bit and the opcode's first bits
    task automatic send_bits(input logic [7:0] opcode, input int bits, output int start);
        sdi = 1'b1;
        start = edge_index + 1;
        @(negedge clk);
        for (int i = 7; i > 7 - bits; i--) begin
            sdi = opcode[i];
            @(negedge clk);
        end
    endtask

    task automatic send_frame(input logic [7:0] opcode);
        int start;
        send_bits(opcode, 8, start);
    endtask

    task automatic send_frame_at(input int start, input logic [7:0] opcode);
        if (edge_index >= start) fail($sformatf("frame meant for edge %0d comes too late", start));
        idle_until(start - 1);
        send_frame(opcode);
    endtask

    task automatic glitch_at(input int glitch_edge);
        if (edge_index >= glitch_edge) fail($sformatf("glitch meant for edge %0d comes too late", glitch_edge));
        idle_until(glitch_edge - 1);
        sdi = 1'b1;
        @(negedge clk);
        sdi = 1'b0;
    endtask

    int reference_before;
    int verdict_before;

    task automatic begin_test(input logic first, input logic second, output int start);
        first_decision = first;
        second_decision = second;
        reference_before = reference_strobes;
        verdict_before = verdict_strobes;
        expect_test(edge_index + 1, !first && second);
        send_bits(OPCODE_TEST, 8, start);
    endtask

    task automatic end_test(input int start, input logic verdict);
        idle_until(start + VERDICT_LATCH);
        if (done !== 1'b1 || pass !== verdict)
            fail($sformatf("verdict pass %b done %b, expected pass %b done 1", pass, done, verdict));
        if (reference_strobes - reference_before != 1)
            fail($sformatf("%0d strobes with st_en low, expected 1", reference_strobes - reference_before));
        if (verdict_strobes - verdict_before != 1)
            fail($sformatf("%0d strobes with st_en high, expected 1", verdict_strobes - verdict_before));
    endtask

    task automatic run_test(input logic first, input logic second);
        int start;
        begin_test(first, second, start);
        end_test(start, !first && second);
        idle(3);
    endtask

    // done polled every cycle from the edge that takes the opcode's last bit, as the tester does
    task automatic poll_verdict(input logic verdict);
        int polls = 0;
        while (done !== 1'b1 && polls < 2 * NEXT_START) begin
            sdi = 1'b0;
            @(negedge clk);
            polls++;
        end
        if (polls != VERDICT_LATCH - REFERENCE_STROBE)
            fail($sformatf("done read high after %0d polls, expected %0d",
                           polls, VERDICT_LATCH - REFERENCE_STROBE));
        if (pass !== verdict)
            fail($sformatf("pass read %b, expected %b", pass, verdict));
    endtask

    // each new frame starts on the first edge after the verdict
    task automatic back_to_back(input logic [9:0] decisions);
        int start;
        for (int i = 8; i >= 0; i -= 2) begin
            begin_test(decisions[i + 1], decisions[i], start);
            poll_verdict(!decisions[i + 1] && decisions[i]);
            if (edge_index != start + VERDICT_LATCH)
                fail($sformatf("polling ended on edge %0d of the test", edge_index - start));
        end
        idle(3);
    endtask

    // reset five eighths into a cycle, held for three cycles while sdi toggles
    task automatic reset_now(input string state);
        checking = 1'b0;
        sdi = 1'b0;
        #(period / 8);
        if ({st_en, cmp_clk, pass, done} !== expected_outputs(edge_index))
            fail($sformatf("%s before reset in %s, expected %s", outputs_text({st_en, cmp_clk, pass, done}),
                           state, outputs_text(expected_outputs(edge_index))));
        rst_n = 1'b0;
        #(RESET_SETTLE);
        if ({st_en, cmp_clk, pass, done} !== 4'b0000)
            fail($sformatf("%s just after reset in %s", outputs_text({st_en, cmp_clk, pass, done}), state));
        repeat (3) begin
            @(negedge clk);
            if ({st_en, cmp_clk, pass, done} !== 4'b0000)
                fail($sformatf("%s while reset is held", outputs_text({st_en, cmp_clk, pass, done})));
            sdi = !sdi;
        end
        @(negedge clk);
        sdi = 1'b0;
        rst_n = 1'b1;
        plan_count = 0;
        checking = 1'b1;
    endtask

    // a passing test first, so that reset has a verdict to clear
    task automatic reset_in(input string state, input int reset_edge);
        int start;
        case_name = {"reset in ", state};
        run_test(1'b0, 1'b1);
        if (state == "receive") begin
            send_bits(OPCODE_TEST, reset_edge, start);
        end else if (state != "idle") begin
            begin_test(1'b0, 1'b1, start);
            idle_until(start + reset_edge);
        end
        reset_now(state);
        idle(4);
        run_test(1'b1, 1'b1);
        run_test(1'b0, 1'b1);
    endtask

    task automatic wrong_opcodes;
        send_frame(8'h00);
        idle(4);
        send_frame(8'hA4);
        idle(4);
        send_frame(8'h5A);
        idle(4);
        send_frame(8'hFF);
        idle(4);
    endtask

    int start;

    initial begin
        rst_n = 1'b0;
        @(negedge clk);
        idle(3);
        rst_n = 1'b1;
        checking = 1'b1;
        idle(4);

        case_name = "sdi glitch after reset";
        glitch_at(edge_index + 2);
        idle(12);

        case_name = "wrong opcodes after reset";
        wrong_opcodes();

        case_name = "pass rule";
        run_test(1'b0, 1'b1);
        run_test(1'b0, 1'b0);
        run_test(1'b1, 1'b1);
        run_test(1'b1, 1'b0);

        case_name = "wrong opcodes after a pass";
        run_test(1'b0, 1'b1);
        wrong_opcodes();

        case_name = "opcodes one bit from 8'hA5";
        for (int i = 0; i < 8; i++) begin
            send_frame(OPCODE_TEST ^ (8'h01 << i));
            idle(2);
        end

        case_name = "test frame right after a wrong frame";
        send_frame(8'h00);
        begin_test(1'b0, 1'b0, start);
        end_test(start, 1'b0);
        idle(3);
        send_frame(8'hA4);
        begin_test(1'b0, 1'b1, start);
        end_test(start, 1'b1);
        idle(3);

        case_name = "back-to-back tests";
        back_to_back(10'b01_00_01_11_01);
        back_to_back(10'b00_01_10_01_01);

        case_name = "sdi glitch in idle";
        glitch_at(edge_index + 3);
        idle(12);
        glitch_at(edge_index + 3);
        idle(REFERENCE_STROBE);
        begin_test(1'b0, 1'b1, start);
        end_test(start, 1'b1);
        idle(3);

        case_name = "sdi glitch around done";
        for (int offset = -2; offset <= 5; offset++) begin
            begin_test(1'b0, offset[0], start);
            glitch_at(start + VERDICT_LATCH + offset);
            end_test(start, offset[0]);
            idle(12);
        end

        case_name = "frames during the wait";
        begin_test(1'b0, 1'b1, start);
        send_frame_at(start + ENABLE_RISE, OPCODE_TEST);
        send_frame_at(start + ENABLE_RISE + 10, 8'h00);
        end_test(start, 1'b1);
        idle(3);
        begin_test(1'b0, 1'b0, start);
        send_frame_at(start + ENABLE_RISE + 2, 8'hFF);
        send_frame_at(start + ENABLE_RISE + 12, OPCODE_TEST);
        end_test(start, 1'b0);
        idle(3);
        begin_test(1'b0, 1'b1, start);
        while (edge_index < start + VERDICT_LATCH) begin
            sdi = 1'b1;
            @(negedge clk);
        end
        end_test(start, 1'b1);
        idle(3);

        // the start bit lands on the edge that latches the verdict and must be ignored, so the
        // opcode's bits read as a start bit and 8'h4A
        case_name = "frame on the verdict's edge";
        begin_test(1'b0, 1'b1, start);
        send_frame_at(start + VERDICT_LATCH, OPCODE_TEST);
        end_test(start, 1'b1);
        idle(12);

        reset_in("idle", 0);
        reset_in("receive", 4);
        reset_in("check", REFERENCE_STROBE);
        reset_in("wait", ENABLE_RISE);
        reset_in("wait", ENABLE_RISE + WAIT_CYCLES / 2);
        reset_in("wait", VERDICT_STROBE - 1);
        reset_in("strobe", VERDICT_STROBE);

        // the same cases at the slowest tester clock
        case_name = "pass rule at 25 MHz";
        period = PERIOD_25MHZ;
        idle(3);
        run_test(1'b0, 1'b1);
        run_test(1'b0, 1'b0);
        run_test(1'b1, 1'b1);
        run_test(1'b1, 1'b0);
        case_name = "back-to-back tests at 25 MHz";
        back_to_back(10'b01_00_01_11_01);

        checking = 1'b0;
        if (checked_cycles < 1000)
            fail($sformatf("only %0d cycles checked", checked_cycles));
        $display("checked %0d cycles, %0d reference and %0d verdict strobes",
                 checked_cycles, reference_strobes, verdict_strobes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
