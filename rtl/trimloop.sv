`timescale 1ns/1ps

// Start-up trim of the core's tail balance. The loop is held in reset while en, pg or cal is low,
// and with cal low the t pins drive trim directly, even with the clock stopped. After reset it
// waits for the bias while the comparator's first auto-zero charges its storage capacitors, then
// searches the four trim bits MSB first, deciding each bit at its trial code minus half an LSB
// (trial - 1 with th on), so it lands on the code nearest the balance. It then holds the code
// with the comparator off, raises done and stops its own clock. The LNA's gain pin follows hg
// except while a search is under way, which runs in high gain.
//
// Every phase lasts a whole number of quarter microseconds, counted in cq cycles of clk each
// (cq = 4 at 16 MHz, 12 at 48 MHz, the reference frequency in MHz over 4 rounded up).

module trimloop (
    input  logic       clk,
    input  logic       en,
    input  logic       pg,
    input  logic       cal,
    input  logic [3:0] t,
    input  logic [3:0] cq,
    input  logic       hg,
    input  logic       cmp,
    output logic [3:0] trim,
    output logic       th,
    output logic       az,
    output logic       lat,
    output logic       cen,
    output logic       done,
    output logic [3:0] q,
    output logic       lna_hg
);

    // phases in quarter microseconds
    localparam int SETTLE_QUARTERS = 12;  // the comparator's first auto-zero needs about 4 us with the first bit's
    localparam int AZ_QUARTERS = 3;       // code step settles while the offset is stored
    localparam int AMP_QUARTERS = 1;      // preamplifier settles after auto-zero
    localparam int READ_CYCLES = 2;       // cmp through both synchronising flops
    localparam logic [3:0] CQ_LEAST = 4'd4;

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] SEARCH = 2'd2;
    localparam logic [1:0] HOLD = 2'd3;

    // reset synchroniser and clock gate, on the free clock
    logic arst;
    logic [1:0] reset_pipe;
    logic rst_n;
    logic gate_open;
    logic gclk;
    logic [1:0] state, state_next;

    assign arst = !en || !pg || !cal;

    always_ff @(posedge clk or posedge arst)
        if (arst)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign rst_n = reset_pipe[1];

    // The gate closes on the edge that raises done, so no gated edge follows it. It opens one
    // edge before the reset is released, without help from the gated side.
    always_ff @(posedge clk or posedge arst)
        if (arst)
            gate_open <= 1'b0;
        else
            gate_open <= state_next != HOLD;

    sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(gate_open));

    // comparator synchroniser
    logic [1:0] cmp_pipe;
    logic cmp_sync;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n)
            cmp_pipe <= 2'b00;
        else
            cmp_pipe <= {cmp_pipe[0], cmp};

    assign cmp_sync = cmp_pipe[1];

    // phase ends from the setting, latched when the search leaves idle
    logic [3:0] quarter;
    logic [7:0] settle_last, amp_start, lat_start, read_start, bit_last;

    always_comb begin
        settle_last = 8'(SETTLE_QUARTERS * quarter - 1);
        amp_start = 8'(AZ_QUARTERS * quarter);
        lat_start = 8'((AZ_QUARTERS + AMP_QUARTERS) * quarter);
        read_start = lat_start + 8'((quarter + 1) >> 1);
        bit_last = read_start + 8'(READ_CYCLES - 1);
    end

    // search state
    logic [7:0] count, count_next;
    logic [1:0] bit_index, bit_next;
    logic [3:0] code, code_next;
    logic [3:0] trial, trial_next;

    assign trial = code | (4'b0001 << bit_index);

    // Every end is a greater-or-equal compare, so no count can run on to its wrap.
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
                if (count >= settle_last) begin
                    state_next = SEARCH;
                    count_next = '0;
                    bit_next = 2'd3;
                    code_next = 4'b0000;
                end else
                    count_next = count + 1'b1;
            SEARCH:
                if (count >= bit_last) begin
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
    end

    assign trial_next = code_next | (4'b0001 << bit_next);

    // registered outputs
    logic [3:0] trim_reg;
    logic th_reg, az_reg, lat_reg, cen_reg, done_reg;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            bit_index <= 2'd0;
            code <= 4'b0000;
            quarter <= CQ_LEAST;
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

            // cq is a static pin, and any value it is caught at gives a whole search
            if (state == IDLE)
                quarter <= cq < CQ_LEAST ? CQ_LEAST : cq;

            case (state_next)
                SEARCH: trim_reg <= trial_next - 4'd1;
                HOLD: trim_reg <= code_next;
                default: trim_reg <= 4'b0000;
            endcase

            th_reg <= state_next == SEARCH;
            az_reg <= state_next == SETTLE || state_next == SEARCH && count_next < amp_start;
            lat_reg <= state_next == SEARCH && count_next >= lat_start && count_next < read_start;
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

    // An HG step moves V(SA) - V(SB) for about 100 ns, enough to flip a decision near a threshold.
    assign lna_hg = hg || cal && !done_reg;

endmodule
