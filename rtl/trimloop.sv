`timescale 1ns/1ps

// Start-up trim of the core's tail balance. The loop is held in reset while en or pg is low.
// With cal high it waits for the bias while the comparator's first auto-zero charges its
// storage capacitors, then searches the four trim bits MSB first, deciding
// each bit at its trial code minus half an LSB (trial - 1 with th on), so it lands on the code
// nearest the balance and holds it with the comparator off. With cal low the t pins drive
// trim directly, even with the clock stopped.

module trimloop #(
    parameter int WAIT = 48  // 3 us: the comparator's first auto-zero needs about 4 us with the first bit's
) (
    input  logic       clk,
    input  logic       en,
    input  logic       pg,
    input  logic       cal,
    input  logic [3:0] t,
    input  logic       cmp,
    output logic [3:0] trim,
    output logic       th,
    output logic       az,
    output logic       lat,
    output logic       cen,
    output logic       done,
    output logic [3:0] q
);

    // phases of one bit, in clock cycles at 16 MHz
    localparam int AZ = 12;   // code step settles while the offset is stored
    localparam int AMP = 4;   // preamplifier settles after auto-zero
    localparam int LAT = 2;   // strobe
    localparam int READ = 2;  // cmp through both synchronising flops, one cycle spare
    localparam int BIT_CYCLES = AZ + AMP + LAT + READ;
    localparam int COUNT_BITS = $clog2(WAIT > BIT_CYCLES ? WAIT : BIT_CYCLES);

    localparam logic [COUNT_BITS-1:0] SETTLE_END = COUNT_BITS'(WAIT - 1);
    localparam logic [COUNT_BITS-1:0] AMP_START = COUNT_BITS'(AZ);
    localparam logic [COUNT_BITS-1:0] LAT_START = COUNT_BITS'(AZ + AMP);
    localparam logic [COUNT_BITS-1:0] READ_START = COUNT_BITS'(AZ + AMP + LAT);
    localparam logic [COUNT_BITS-1:0] BIT_END = COUNT_BITS'(BIT_CYCLES - 1);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] SEARCH = 2'd2;
    localparam logic [1:0] HOLD = 2'd3;

    // reset synchroniser
    logic arst;
    logic [1:0] reset_pipe;
    logic rst_n;

    assign arst = !en || !pg;

    always_ff @(posedge clk or posedge arst)
        if (arst)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign rst_n = reset_pipe[1];

    // input synchronisers
    logic [1:0] cal_pipe, cmp_pipe;
    logic cal_sync, cmp_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cal_pipe <= 2'b00;
            cmp_pipe <= 2'b00;
        end else begin
            cal_pipe <= {cal_pipe[0], cal};
            cmp_pipe <= {cmp_pipe[0], cmp};
        end

    assign cal_sync = cal_pipe[1];
    assign cmp_sync = cmp_pipe[1];

    // search state
    logic [1:0] state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic [1:0] bit_index, bit_next;
    logic [3:0] code, code_next;
    logic [3:0] trial, trial_next;

    assign trial = code | (4'b0001 << bit_index);

    always_comb begin
        state_next = state;
        count_next = count;
        bit_next = bit_index;
        code_next = code;

        case (state)
            IDLE: begin
                state_next = SETTLE;
                count_next = '0;
            end
            SETTLE:
                if (count == SETTLE_END) begin
                    state_next = SEARCH;
                    count_next = '0;
                    bit_next = 2'd3;
                    code_next = 4'b0000;
                end else
                    count_next = count + 1'b1;
            SEARCH:
                if (count == BIT_END) begin
                    count_next = '0;
                    if (cmp_sync)
                        code_next = trial;
                    if (bit_index == 2'd0)
                        state_next = HOLD;
                    else
                        bit_next = bit_index - 1'b1;
                end else
                    count_next = count + 1'b1;
            default: ;
        endcase

        // cal low returns to idle from any state
        if (!cal_sync) begin
            state_next = IDLE;
            count_next = '0;
        end
    end

    assign trial_next = code_next | (4'b0001 << bit_next);

    // registered outputs
    logic [3:0] trim_reg;
    logic th_reg, az_reg, lat_reg, cen_reg, done_reg;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            bit_index <= 2'd0;
            code <= 4'b0000;
            trim_reg <= 4'b0000;
            th_reg <= 1'b0;
            az_reg <= 1'b0;
            lat_reg <= 1'b0;
            cen_reg <= 1'b0;
            done_reg <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            bit_index <= bit_next;
            code <= code_next;

            case (state_next)
                SEARCH: trim_reg <= trial_next - 4'd1;
                HOLD: trim_reg <= code_next;
                default: trim_reg <= 4'b0000;
            endcase

            th_reg <= state_next == SEARCH;
            az_reg <= state_next == SETTLE || state_next == SEARCH && count_next < AMP_START;
            lat_reg <= state_next == SEARCH && count_next >= LAT_START && count_next < READ_START;
            cen_reg <= state_next == SETTLE || state_next == SEARCH;
            done_reg <= state_next == HOLD;
        end

    // manual mode follows the cal pin itself, so it works with the clock stopped
    assign trim = cal ? trim_reg : t;
    assign q = trim;
    assign th = cal && th_reg;
    assign az = cal && az_reg;
    assign lat = cal && lat_reg;
    assign cen = cal && cen_reg;
    assign done = cal && done_reg;

endmodule
