// Transmit sequencer for the three-level pulser, one burst per start.
`timescale 1ns / 1ps

module tx_sequencer #(
    parameter int ARM_CLOCKS  = 40,  // recharge fall to first enable edge
    parameter int HOLD_CLOCKS = 600  // closing mid hold
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic [2:0] dead_time,      // clocks, 1 to 5
    input  logic [5:0] high_low_width, // clocks
    input  logic [5:0] mid_width,      // clocks
    input  logic [3:0] periods,        // burst length, 0 taken as 1
    output logic       high_on,
    output logic       mid_sink_on,
    output logic       mid_source_on,
    output logic       low_on,
    output logic       recharge,
    output logic       busy
);

    typedef enum logic [2:0] {
        IDLE,
        ARM,
        SEGMENT,
        CLOSE,
        HOLD,
        RELEASE,
        FINISH
    } state_t;

    typedef enum logic [2:0] {
        OPENING,
        HIGH,
        MID_AFTER_HIGH,
        LOW,
        MID_AFTER_LOW
    } segment_t;

    state_t   state;
    segment_t segment;
    logic [9:0] count;
    logic [3:0] period;

    // INPUT SYNCHRONISERS
    logic [2:0] start_sync;
    logic [1:0] abort_sync;
    logic       launch;
    logic       abort_request;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= '0;
            abort_sync <= '0;
        end else begin
            start_sync <= {start_sync[1:0], start};
            abort_sync <= {abort_sync[0], abort};
        end
    end

    assign launch        = start_sync[1] && !start_sync[2];
    assign abort_request = abort_sync[1];

    // SETTING SATURATION
    // Widths below two clocks are raised to two. The dead time code is held
    // to 1 to 5 and then to one clock less than the shorter segment, so the
    // making edge of every segment always lands inside it.
    logic [5:0] high_low_limited, mid_limited, shortest;
    logic [5:0] dead_limited;

    always_comb begin
        high_low_limited = (high_low_width < 6'd2) ? 6'd2 : high_low_width;
        mid_limited      = (mid_width < 6'd2) ? 6'd2 : mid_width;
        shortest         = (mid_limited < high_low_limited) ? mid_limited : high_low_limited;
        dead_limited     = {3'b000, dead_time};
        if (dead_limited == 6'd0)
            dead_limited = 6'd1;
        else if (dead_limited > 6'd5)
            dead_limited = 6'd5;
        if (dead_limited >= shortest)
            dead_limited = shortest - 6'd1;
    end

    logic [3:0] last_period;

    assign last_period = (periods == 4'd0) ? 4'd0 : periods - 4'd1;

    logic [5:0] dead, high_low, mid;  // held for the whole burst
    logic [3:0] final_period;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dead         <= 6'd1;
            high_low     <= 6'd2;
            mid          <= 6'd2;
            final_period <= '0;
        end else if (state == IDLE && launch) begin
            dead         <= dead_limited;
            high_low     <= high_low_limited;
            mid          <= mid_limited;
            final_period <= last_period;
        end
    end

    // SEGMENT LENGTH
    // Loaded with each segment, so the end-of-segment compare starts from a
    // register rather than from the segment decode and a width mux.
    logic [5:0] segment_length;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            segment        <= OPENING;
            segment_length <= 6'd2;
            count          <= '0;
            period         <= '0;
            high_on        <= 1'b0;
            mid_sink_on    <= 1'b0;
            mid_source_on  <= 1'b0;
            low_on         <= 1'b0;
            recharge       <= 1'b1;
            busy           <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (launch) begin
                        recharge <= 1'b0;
                        busy     <= 1'b1;
                        count    <= '0;
                        state    <= ARM;
                    end
                end

                ARM: begin
                    if (abort_request) begin
                        state <= RELEASE;
                    end else if (count == 10'(ARM_CLOCKS - 1)) begin
                        mid_sink_on    <= 1'b1;
                        mid_source_on  <= 1'b1;
                        segment        <= OPENING;
                        segment_length <= mid;
                        period         <= '0;
                        count          <= 10'd1;
                        state          <= SEGMENT;
                    end else begin
                        count <= count + 10'd1;
                    end
                end

                SEGMENT: begin
                    if (abort_request) begin
                        high_on <= 1'b0;
                        low_on  <= 1'b0;
                        count   <= 10'd1;
                        state   <= CLOSE;
                    end else if (count == 10'(segment_length)) begin
                        count <= 10'd1;
                        case (segment)
                            OPENING: begin
                                mid_sink_on    <= 1'b0;
                                segment        <= HIGH;
                                segment_length <= high_low;
                            end
                            HIGH: begin
                                high_on        <= 1'b0;
                                segment        <= MID_AFTER_HIGH;
                                segment_length <= mid;
                            end
                            MID_AFTER_HIGH: begin
                                mid_source_on  <= 1'b0;
                                segment        <= LOW;
                                segment_length <= high_low;
                            end
                            LOW: begin
                                low_on         <= 1'b0;
                                segment        <= MID_AFTER_LOW;
                                segment_length <= mid;
                            end
                            default: begin
                                if (period == final_period) begin
                                    state <= HOLD;
                                end else begin
                                    period         <= period + 4'd1;
                                    mid_sink_on    <= 1'b0;
                                    segment        <= HIGH;
                                    segment_length <= high_low;
                                end
                            end
                        endcase
                    end else begin
                        count <= count + 10'd1;
                        if (count == 10'(dead)) begin
                            case (segment)
                                HIGH:           high_on       <= 1'b1;
                                MID_AFTER_HIGH: mid_sink_on   <= 1'b1;
                                LOW:            low_on        <= 1'b1;
                                MID_AFTER_LOW:  mid_source_on <= 1'b1;
                                default:        ;
                            endcase
                        end
                    end
                end

                // Abort entry: high and low went off on the abort clock, so
                // both mid halves come on one dead time later.
                CLOSE: begin
                    if (count == 10'(dead)) begin
                        mid_sink_on   <= 1'b1;
                        mid_source_on <= 1'b1;
                        count         <= 10'd1;
                        state         <= HOLD;
                    end else begin
                        count <= count + 10'd1;
                    end
                end

                // Enables fall while the charge transistors are still off;
                // recharge rises one clock later. A charge device that turns
                // on under a driven gate would push that gate beyond its rail
                // when the enable falls.
                HOLD: begin
                    if (count == 10'(HOLD_CLOCKS)) begin
                        mid_sink_on   <= 1'b0;
                        mid_source_on <= 1'b0;
                        state         <= RELEASE;
                    end else begin
                        count <= count + 10'd1;
                    end
                end

                RELEASE: begin
                    recharge <= 1'b1;
                    state    <= FINISH;
                end

                FINISH: begin
                    busy  <= 1'b0;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
