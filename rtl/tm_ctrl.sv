`timescale 1ns / 1ps

module tm_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tm_en,
    input  logic [1:0] tm_sel,
    input  logic       dp,
    input  logic       dn,
    output logic [3:0] tp,
    output logic       int_rst,
    output logic       done,
    output logic       pass,
    output logic       fail
);

    localparam int RESET_CYCLES = 4;
    localparam int WAIT_CYCLES = 12;
    localparam int SUM_CYCLES = 128;
    localparam int WINDOW = 2;

    localparam logic [3:0] TAPS_ZERO = 4'b0011;
    localparam logic [3:0] TAPS_PLUS = 4'b0111;
    localparam logic [3:0] TAPS_MINUS = 4'b0001;

    typedef enum logic [2:0] {IDLE, RESET, WAIT, SUM, FINISH} state_t;

    // tm_en and tm_sel come from the tester with no relation to clk
    logic [1:0] enable_sync;
    logic [1:0] select_sync [2];
    logic       enable_seen;

    state_t      state;
    logic [7:0]  count;
    logic signed [8:0] sum;
    logic signed [8:0] target;
    logic [1:0]  select;

    wire start = enable_sync[1] && !enable_seen;
    wire signed [9:0] error = sum - target;
    wire both = dp && dn;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= '0;
            select_sync[0] <= '0;
            select_sync[1] <= '0;
            enable_seen <= 1'b0;
        end else begin
            enable_sync <= {enable_sync[0], tm_en};
            select_sync[0] <= tm_sel;
            select_sync[1] <= select_sync[0];
            enable_seen <= enable_sync[1];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            sum <= '0;
            target <= '0;
            select <= '0;
            tp <= TAPS_ZERO;
            int_rst <= 1'b1;
            done <= 1'b0;
            pass <= 1'b0;
            fail <= 1'b0;
        end else if (!enable_sync[1]) begin
            state <= IDLE;
            count <= '0;
            sum <= '0;
            tp <= TAPS_ZERO;
            int_rst <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
            fail <= 1'b0;
        end else if (start) begin
            // tm_sel is taken once, at the synchronised rise of tm_en
            select <= select_sync[1];
            count <= '0;
            sum <= '0;
            done <= 1'b0;
            pass <= 1'b0;
            fail <= 1'b0;
            case (select_sync[1])
                2'b00: begin tp <= TAPS_ZERO; target <= 9'sd0; state <= RESET; int_rst <= 1'b1; end
                2'b01: begin tp <= TAPS_PLUS; target <= 9'sd64; state <= RESET; int_rst <= 1'b1; end
                2'b10: begin tp <= TAPS_MINUS; target <= -9'sd64; state <= RESET; int_rst <= 1'b1; end
                default: begin tp <= TAPS_ZERO; target <= 9'sd0; state <= FINISH; int_rst <= 1'b0;
                               done <= 1'b1; fail <= 1'b1; end
            endcase
        end else begin
            case (state)
                RESET: begin
                    if (count == RESET_CYCLES - 1) begin
                        int_rst <= 1'b0;
                        count <= '0;
                        state <= WAIT;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                WAIT: begin
                    if (both) begin
                        state <= FINISH;
                        done <= 1'b1;
                        fail <= 1'b1;
                    end else if (count == WAIT_CYCLES - 1) begin
                        count <= '0;
                        state <= SUM;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SUM: begin
                    if (both) begin
                        state <= FINISH;
                        done <= 1'b1;
                        fail <= 1'b1;
                    end else begin
                        sum <= sum + (dp ? 9'sd1 : 9'sd0) - (dn ? 9'sd1 : 9'sd0);
                        if (count == SUM_CYCLES - 1) begin
                            state <= FINISH;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end
                end

                FINISH: begin
                    if (!done) begin
                        done <= 1'b1;
                        pass <= (error <= WINDOW) && (error >= -WINDOW);
                        fail <= !((error <= WINDOW) && (error >= -WINDOW));
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
