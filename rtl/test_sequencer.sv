`timescale 1ns/1ps

module test_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] pulses,
    input  logic [7:0] half_period,
    input  logic       hit,
    output logic       inj_en,
    output logic       busy,
    output logic       done,
    output logic [7:0] count
);

    typedef enum logic [1:0] {IDLE, HIGH, LOW, DRAIN} state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] hit_sync;
    logic       hit_last;
    logic [1:0] start_sync;
    logic       start_last;
    logic [7:0] half;
    logic [7:0] phase;
    logic [7:0] remaining;
    logic       counted;
    logic       window;
    logic       period_started;
    logic       hit_edge;
    logic       start_edge;
    logic       phase_end;

    // reset asserted at once, released on the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // synchronisers and edge detectors
    // start comes from the tester's own clock, so it is synchronised like hit.
    // Its flops reset high, so a start left high through a reset is no edge,
    // and a start is taken only once it has been seen low.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            hit_sync   <= 2'b00;
            hit_last   <= 1'b0;
            start_sync <= 2'b11;
            start_last <= 1'b1;
        end else begin
            hit_sync   <= {hit_sync[0], hit};
            hit_last   <= hit_sync[1];
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
        end
    end

    assign hit_edge   = hit_sync[1] & ~hit_last;
    assign start_edge = start_sync[1] & ~start_last;
    assign phase_end  = (phase == half);

    // hit window
    // A hit reaches hit_edge two clocks after it rises, so each period's
    // count opens two clocks after its inj_en edge, and the last one stays
    // open for two clocks after the burst (DRAIN). A hit from before the
    // first injection is then never counted, and each hit falls in the
    // period in which it rose.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            period_started <= 1'b0;
            window         <= 1'b0;
            counted        <= 1'b0;
            count          <= 8'd0;
        end else begin
            period_started <= (state == HIGH) && (phase == 8'd1);

            if (state == IDLE && start_edge)
                count <= 8'd0;

            // one hit a period, so a hit that chatters counts once
            if (state != IDLE && window && hit_edge && !counted) begin
                counted <= 1'b1;
                if (count != 8'hff)
                    count <= count + 8'd1;
            end

            if (period_started) begin
                window  <= 1'b1;
                counted <= 1'b0;
            end else if (state == IDLE) begin
                window <= 1'b0;
            end
        end
    end

    // burst
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            half      <= 8'd1;
            phase     <= 8'd1;
            remaining <= 8'd0;
            inj_en    <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    // a start while busy never reaches here, so it is ignored
                    if (start_edge) begin
                        phase <= 8'd1;
                        // a half period of zero cycles runs as one
                        half  <= (half_period == 8'd0) ? 8'd1 : half_period;
                        busy  <= 1'b1;
                        done  <= 1'b0;
                        // no injection for zero pulses, but the same handshake
                        if (pulses == 8'd0) begin
                            state <= DRAIN;
                        end else begin
                            remaining <= pulses;
                            state     <= HIGH;
                            inj_en    <= 1'b1;
                        end
                    end
                end

                HIGH, LOW: begin
                    if (!phase_end) begin
                        phase <= phase + 8'd1;
                    end else if (state == HIGH) begin
                        phase  <= 8'd1;
                        state  <= LOW;
                        inj_en <= 1'b0;
                    end else begin
                        phase <= 8'd1;
                        if (remaining == 8'd1) begin
                            state <= DRAIN;
                        end else begin
                            remaining <= remaining - 8'd1;
                            state     <= HIGH;
                            inj_en    <= 1'b1;
                        end
                    end
                end

                DRAIN: begin
                    if (phase == 8'd2) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        phase <= phase + 8'd1;
                    end
                end
            endcase
        end
    end

endmodule
