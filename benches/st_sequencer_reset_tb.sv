`timescale 1ns/1ps

module st_sequencer_reset_tb;

    localparam real PERIOD = 10.0;
    localparam int STOPPED_SAMPLES = 3;
    localparam int RESET_CYCLES = 3;
    localparam int RELEASED_CYCLES = 6;

    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic rst_n;

    initial begin
        wait (clock_running);
        forever #(PERIOD / 2) clk = ~clk;
    end

    // rst_n is driven from x to 0 at time 0, because a declaration initializer gives no edge
    // and the rtl's edge-triggered reset would then wait for the first clock
    initial rst_n = 1'b0;

    // inputs driven low, unknown and floating, outputs as {st_en, cmp_clk, pass, done}
    wire [3:0] outputs_driven;
    wire [3:0] outputs_unknown;
    wire [3:0] outputs_floating;
    string output_names [4];

    initial begin
        output_names[0] = "done";
        output_names[1] = "pass";
        output_names[2] = "cmp_clk";
        output_names[3] = "st_en";
    end

    st_sequencer driven (
        .clk(clk), .rst_n(rst_n), .sdi(1'b0), .cmp_out(1'b0),
        .st_en(outputs_driven[3]), .cmp_clk(outputs_driven[2]), .pass(outputs_driven[1]), .done(outputs_driven[0])
    );

    st_sequencer unknown (
        .clk(clk), .rst_n(rst_n), .sdi(1'bx), .cmp_out(1'bx),
        .st_en(outputs_unknown[3]), .cmp_clk(outputs_unknown[2]), .pass(outputs_unknown[1]), .done(outputs_unknown[0])
    );

    st_sequencer floating (
        .clk(clk), .rst_n(rst_n), .sdi(1'bz), .cmp_out(1'bz),
        .st_en(outputs_floating[3]), .cmp_clk(outputs_floating[2]), .pass(outputs_floating[1]), .done(outputs_floating[0])
    );

    int unknown_count = 0;
    int samples = 0;

    task automatic count_unknown(input string block, input logic [3:0] outputs, input string phase);
        for (int i = 0; i < 4; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_count++;
                $display("UNKNOWN %s %s is %b %s (%0.2f ns)", block, output_names[i], outputs[i], phase, $realtime);
            end
    endtask

    task automatic sample(input string phase);
        samples++;
        count_unknown("driven", outputs_driven, phase);
        count_unknown("unknown", outputs_unknown, phase);
        count_unknown("floating", outputs_floating, phase);
    endtask

    initial begin
        // reset with the clock stopped
        repeat (STOPPED_SAMPLES) begin
            #(PERIOD);
            sample("in reset, clock stopped");
        end

        clock_running = 1'b1;
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            sample("in reset, clock running");
        end

        rst_n = 1'b1;
        repeat (RELEASED_CYCLES) begin
            @(negedge clk);
            sample("after release");
        end

        if (samples != STOPPED_SAMPLES + RESET_CYCLES + RELEASED_CYCLES)
            $fatal(1, "reset test took %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_count);
        $finish;
    end

endmodule
