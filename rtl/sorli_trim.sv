// SORLI trim engine
`timescale 1ns / 1ps

module sorli_trim #(
    parameter int CLK_PERIOD_NS = 500,
    parameter int SLEEP_NS      = 1000,
    parameter int WAKE_NS       = 3000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       rx_d,
    output logic       en,
    output logic [2:0] code,
    output logic       tx_d,
    output logic [2:0] fuse_code,
    output logic       done,
    output logic       fail
);

    localparam int SLEEP_CYCLES = (SLEEP_NS + CLK_PERIOD_NS - 1) / CLK_PERIOD_NS;
    localparam int WAKE_CYCLES  = (WAKE_NS + CLK_PERIOD_NS - 1) / CLK_PERIOD_NS;
    localparam int BURST_BITS   = 31;
    localparam int COUNT_WIDTH  = $clog2(WAKE_CYCLES + BURST_BITS + 2);

    typedef enum logic [2:0] {IDLE, SLEEP, WAKE, SEND, CHECK, FINISHED} state_t;

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [4:0]             prbs;
    logic                   expected;
    logic                   error_seen;

    wire prbs_bit = prbs[4] ^ prbs[2];

    // Everything moves on the falling edge: tx_d is launched there, and rx_d,
    // sampled by the receiver half a bit later, is read one bit after its launch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= '0;
            prbs       <= 5'h1f;
            expected   <= 1'b0;
            error_seen <= 1'b0;
            en         <= 1'b0;
            code       <= 3'd0;
            tx_d       <= 1'b0;
            fuse_code  <= 3'd0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state <= SLEEP;
                        code  <= 3'd0;
                        count <= '0;
                    end
                end

                // hold EN low so the reservoir starts empty
                SLEEP: begin
                    en <= 1'b0;
                    tx_d <= 1'b0;
                    if (count == COUNT_WIDTH'(SLEEP_CYCLES - 1)) begin
                        state <= WAKE;
                        count <= '0;
                        en    <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // wait for the rail and the receiver
                WAKE: begin
                    if (count == COUNT_WIDTH'(WAKE_CYCLES - 2)) begin
                        state      <= SEND;
                        count      <= '0;
                        prbs       <= 5'h1f;
                        error_seen <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // launch one PRBS5 bit and check the one before it
                SEND: begin
                    tx_d     <= prbs_bit;
                    expected <= prbs_bit;
                    prbs     <= {prbs[3:0], prbs_bit};
                    if (count != '0 && rx_d != expected) error_seen <= 1'b1;
                    if (count == COUNT_WIDTH'(BURST_BITS - 1)) state <= CHECK;
                    count <= count + 1'b1;
                end

                // check the last bit and choose the next code
                CHECK: begin
                    tx_d  <= 1'b0;
                    count <= '0;
                    if (!error_seen && rx_d == expected) begin
                        state     <= FINISHED;
                        fuse_code <= (code == 3'd7) ? 3'd7 : code + 1'b1;
                        done      <= 1'b1;
                        en        <= 1'b0;
                    end else if (code == 3'd7) begin
                        state     <= FINISHED;
                        fuse_code <= 3'd7;
                        fail      <= 1'b1;
                        done      <= 1'b1;
                        en        <= 1'b0;
                    end else begin
                        state <= SLEEP;
                        code  <= code + 1'b1;
                        en    <= 1'b0;
                    end
                end

                FINISHED: begin
                    code <= fuse_code;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
