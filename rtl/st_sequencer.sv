`timescale 1ns/1ps

module st_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic sdi,
    input  logic cmp_out,
    output logic st_en,
    output logic cmp_clk,
    output logic pass,
    output logic done
);

    localparam logic [7:0] OPCODE_TEST = 8'hA5;
    localparam int unsigned WAIT_CYCLES = 24;

    typedef enum logic [2:0] {
        IDLE,
        RECEIVE,
        CHECK,
        WAIT,
        STROBE
    } state_t;

    state_t state;
    logic [7:0] opcode;
    logic [2:0] bit_count;
    logic [4:0] wait_count;
    logic [7:0] opcode_next;
    logic reference_seen;

    assign opcode_next = {opcode[6:0], sdi};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            opcode <= 8'h00;
            bit_count <= 3'd0;
            wait_count <= 5'd0;
            reference_seen <= 1'b0;
            st_en <= 1'b0;
            cmp_clk <= 1'b0;
            pass <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    bit_count <= 3'd0;
                    if (sdi) state <= RECEIVE;
                end

                RECEIVE: begin
                    opcode <= opcode_next;
                    bit_count <= bit_count + 3'd1;
                    if (bit_count == 3'd7) begin
                        if (opcode_next == OPCODE_TEST) begin
                            state <= CHECK;
                            cmp_clk <= 1'b1;
                            pass <= 1'b0;
                            done <= 1'b0;
                        end else begin
                            state <= IDLE;
                        end
                    end
                end

                // with the switch still off the reference detector must win, which a
                // dead bias cell or a missing tone cannot fake on both strobes
                CHECK: begin
                    cmp_clk <= 1'b0;
                    reference_seen <= !cmp_out;
                    st_en <= 1'b1;
                    wait_count <= 5'd0;
                    state <= WAIT;
                end

                // st_en rose on the edge that left CHECK, so cmp_clk rises exactly
                // WAIT_CYCLES edges later
                WAIT: begin
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == 5'(WAIT_CYCLES - 1)) begin
                        cmp_clk <= 1'b1;
                        state <= STROBE;
                    end
                end

                STROBE: begin
                    cmp_clk <= 1'b0;
                    st_en <= 1'b0;
                    pass <= cmp_out && reference_seen;
                    done <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
