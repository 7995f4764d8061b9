`timescale 1ns/1ps

// Self-checking testbench of the trim loop's logic, run on the RTL and on the flow's netlist

`ifndef DUT
`define DUT trimloop
`endif
`ifndef GATED_CLOCK
`define GATED_CLOCK dut.clock_gate.GCLK
`endif

module trimloop_tb;

    localparam real CMP_DELAY = 5.0;
    localparam real DONE_LIMIT = 10000.0;
    localparam int PHASES = 25;
    localparam real WATCHDOG = 1.0e8;

    // listed references in MHz and their settings, then pins below the least setting
    localparam int SETTINGS = 9;
    real reference_mhz[SETTINGS] = '{16.0, 24.0, 26.0, 32.0, 38.4, 40.0, 48.0, 16.0, 16.0};
    logic [3:0] reference_cq[SETTINGS] = '{4'd4, 4'd6, 4'd7, 4'd8, 4'd10, 4'd10, 4'd12, 4'd0, 4'd3};

    real period = 62.5;
    integer quarter = 4;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic en = 1'b1;
    logic pg = 1'b1;
    logic cal = 1'b1;
    logic [3:0] t = 4'b0101;
    logic [3:0] cq = 4'd4;
    logic hg = 1'b1;
    logic cmp = 1'b0;
    wire [3:0] trim, q;
    wire th, az, lat, cen, done, lna_hg;

    `DUT dut (
        .clk(clk), .en(en), .pg(pg), .cal(cal), .t(t), .cq(cq), .hg(hg), .cmp(cmp),
        .trim(trim), .th(th), .az(az), .lat(lat), .cen(cen), .done(done), .q(q), .lna_hg(lna_hg)
    );

    always #(period / 2) if (clock_on) clk = !clk;

    integer failures = 0;
    integer runs = 0;
    integer gated_edges = 0;
    realtime longest = 0;
    real balance = 7.3;

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL at %0t ps: %s (balance %0.2f, %0.1f MHz, cq %0d)", $time, message, balance,
                 1000.0 / period, cq);
    endtask

    // comparator model, whose decision moves by 0.45 LSB in low gain as the sense voltages do
    always @(posedge lat) begin : comparator
        logic decision;
        if ((^{trim, th}) === 1'bx)
            decision = 1'bx;
        else
            decision = trim + 0.5 * th < balance + (lna_hg === 1'b1 ? 0.0 : 0.45);
        cmp <= #(CMP_DELAY) decision;
    end

    // phases of the setting in use, in cycles
    function automatic integer settle_cycles_of(input integer n);
        return 12 * n;
    endfunction
    function automatic integer bit_cycles_of(input integer n);
        return 4 * n + (n + 1) / 2 + 2;
    endfunction

    // gated clock after done and in manual mode
    realtime done_rose = 0;
    realtime cal_fell = 0;

    always @(posedge done) done_rose = $realtime;
    always @(negedge cal) cal_fell = $realtime;

    always @(posedge `GATED_CLOCK)
        if (done === 1'b1 && $realtime > done_rose || cal === 1'b0 && $realtime > cal_fell) begin
            gated_edges = gated_edges + 1;
            if (gated_edges <= 5)
                $display("gated clock edge at %0t ps with done %b and cal %b", $time, done, cal);
        end

    // reference search, followed bit by bit
    logic tracking = 1'b0;
    logic bit_open = 1'b0;
    logic bit_flagged = 1'b0;
    logic code_flagged = 1'b0;
    logic gain_flagged = 1'b0;
    integer bit_now = 0;
    integer strobes = 0;
    integer strobes_in_bit = 0;
    integer settle_cycles = 0;
    integer az_cycles, amp_cycles, lat_cycles, read_cycles;
    logic [3:0] ref_code = 4'b0000;
    logic [3:0] applied = 4'b0000;
    logic az_before = 1'b0;
    logic th_before = 1'b0;

    task automatic close_bit;
        if (strobes_in_bit != 1)
            fail($sformatf("bit %0d took %0d strobes", bit_now, strobes_in_bit));
        if (az_cycles != 3 * quarter || amp_cycles != quarter || lat_cycles != (quarter + 1) / 2
                || read_cycles != 2)
            fail($sformatf("bit %0d ran %0d, %0d, %0d and %0d cycles of auto-zero, settling, strobe and read",
                           bit_now, az_cycles, amp_cycles, lat_cycles, read_cycles));
        bit_open = 1'b0;
    endtask

    always @(negedge clk) begin
        if (cen !== 1'b1 && done !== 1'b1) begin
            tracking = 1'b0;
            bit_open = 1'b0;
            settle_cycles = 0;
        end else if (th === 1'b1 && az === 1'b1 && (az_before !== 1'b1 || th_before !== 1'b1)) begin
            if (!tracking) begin
                if (settle_cycles != settle_cycles_of(quarter))
                    fail($sformatf("search began %0d cycles after cen rose", settle_cycles));
                tracking = 1'b1;
                bit_now = 3;
                ref_code = 4'b0000;
                strobes = 0;
            end else begin
                if (bit_open)
                    close_bit;
                bit_now = bit_now - 1;
            end
            bit_open = 1'b1;
            bit_flagged = 1'b0;
            strobes_in_bit = 0;
            az_cycles = 0;
            amp_cycles = 0;
            lat_cycles = 0;
            read_cycles = 0;
            if (bit_now < 0)
                fail("more than four bits in one search");
            applied = (ref_code | (4'b0001 << bit_now)) - 4'd1;
        end else if (done === 1'b1 && bit_open) begin
            close_bit;
        end

        if (!tracking && cen === 1'b1 && th !== 1'b1)
            settle_cycles = settle_cycles + 1;

        // one failure a bit for a wrong or missing trial
        if (th === 1'b1) begin
            if (!tracking && !bit_flagged) begin
                fail("th on outside a search");
                bit_flagged = 1'b1;
            end else if (tracking && trim !== applied && !bit_flagged) begin
                fail($sformatf("bit %0d applies trim %b, not trial - 1 = %b", bit_now, trim, applied));
                bit_flagged = 1'b1;
            end
            if (az === 1'b1)
                az_cycles = az_cycles + 1;
            else if (lat === 1'b1)
                lat_cycles = lat_cycles + 1;
            else if (strobes_in_bit == 0)
                amp_cycles = amp_cycles + 1;
            else
                read_cycles = read_cycles + 1;
        end else if (tracking && done !== 1'b1 && !bit_flagged) begin
            fail($sformatf("th %b in mid-search", th));
            bit_flagged = 1'b1;
        end

        // high gain through a search, the pin's own level otherwise, one failure a run
        if (cen !== 1'b1 && done !== 1'b1 && th !== 1'b1)
            gain_flagged = 1'b0;
        if (!gain_flagged && cal === 1'b1 && done !== 1'b1 && lna_hg !== 1'b1) begin
            fail($sformatf("lna_hg %b during a search", lna_hg));
            gain_flagged = 1'b1;
        end else if (!gain_flagged && (cal === 1'b0 || done === 1'b1) && lna_hg !== hg) begin
            fail($sformatf("lna_hg %b with hg %b, cal %b and done %b", lna_hg, hg, cal, done));
            gain_flagged = 1'b1;
        end

        // done high only on the code of a whole search, one failure a run
        if (done !== 1'b1)
            code_flagged = 1'b0;
        else if (!code_flagged && (!tracking || strobes != 4 || trim !== ref_code)) begin
            fail($sformatf("done with trim %b after %0d strobes, the search's code is %b", trim, strobes, ref_code));
            code_flagged = 1'b1;
        end
        az_before = az;
        th_before = th;
    end

    always @(posedge lat) begin : strobe_check
        logic [3:0] trial;
        if (!tracking || th !== 1'b1 || az !== 1'b0 || trim !== applied)
            fail($sformatf("strobe with th %b, az %b, trim %b (expected %b)", th, az, trim, applied));
        if (tracking) begin
            strobes = strobes + 1;
            strobes_in_bit = strobes_in_bit + 1;
            trial = ref_code | (4'b0001 << bit_now);
            if (trial - 0.5 < balance)
                ref_code = trial;
        end
    end

    // helpers
    function automatic logic [3:0] nearest(input real b);
        real rounded;
        rounded = $floor(b + 0.5);
        if (rounded < 0.0)
            return 4'd0;
        if (rounded > 15.0)
            return 4'd15;
        return $rtoi(rounded);
    endfunction

    task automatic cycles(input integer n);
        repeat (n) @(posedge clk);
    endtask

    task automatic stop_clock;
        @(negedge clk);
        clock_on = 1'b0;
    endtask

    task automatic stop_clock_high;
        @(posedge clk);
        clock_on = 1'b0;
    endtask

    task automatic start_clock;
        clock_on = 1'b1;
    endtask

    task automatic check_manual(input string where);
        #1;
        if (trim !== t || q !== t || {th, az, lat, cen, done} !== 5'b00000)
            fail($sformatf("%s: manual mode gives trim %b, q %b, th az lat cen done %b%b%b%b%b with t %b",
                           where, trim, q, th, az, lat, cen, done, t));
    endtask

    task automatic check_off(input string where);
        #1;
        if ({th, az, lat, cen, done} !== 5'b00000)
            fail($sformatf("%s: th az lat cen done %b%b%b%b%b", where, th, az, lat, cen, done));
    endtask

    task automatic check_held(input string where, input logic [3:0] code);
        if (done !== 1'b1 || trim !== code || q !== trim || {th, az, lat, cen} !== 4'b0000)
            fail($sformatf("%s: after done trim %b, q %b, th az lat cen done %b%b%b%b%b, expected code %b",
                           where, trim, q, th, az, lat, cen, done, code));
    endtask

    // wait for done after a start at time started, then check the code and the hold
    task automatic finish(input string where, input realtime started);
        integer n;
        logic [3:0] expected;
        expected = nearest(balance);
        if ($floor(balance + 0.5) == balance + 0.5)
            fail($sformatf("%s: balance point halfway between two codes", where));
        runs = runs + 1;
        n = 0;
        while (done !== 1'b1 && n < $rtoi(1.2 * DONE_LIMIT / period)) begin
            @(negedge clk);
            n = n + 1;
        end
        if (done !== 1'b1) begin
            fail($sformatf("%s: no done %0d cycles after the start", where, n));
            return;
        end
        if ($realtime - started > DONE_LIMIT)
            fail($sformatf("%s: done %0.1f ns after the start", where, $realtime - started));
        if ($realtime - started > longest)
            longest = $realtime - started;
        if (!tracking || strobes != 4 || bit_now != 0 || ref_code !== expected)
            fail($sformatf("%s: reference search saw %0d strobes and code %b", where, strobes, ref_code));
        check_held(where, expected);
        cycles(3);
        #1;
        check_held(where, expected);
    endtask

    // reset by en, with a new balance point
    task automatic restart(input real b);
        @(negedge clk);
        en = 1'b0;
        cycles(3);
        balance = b;
        @(negedge clk);
        en = 1'b1;
    endtask

    // reset by en, then a whole calibration
    task automatic calibrate(input string where, input real b);
        restart(b);
        finish(where, $realtime);
    endtask

    // a reset pulse on en or pg with the clock stopped after done, then the clock again
    task automatic pulse_stopped(input string name, input logic high, input real b);
        string where;
        where = $sformatf("%s pulse with the clock stopped %s", name, high ? "high" : "low");
        calibrate($sformatf("before the %s", where), 15.2 - b);
        if (high)
            stop_clock_high;
        else
            stop_clock;
        #40;
        if (name == "en")
            en = 1'b0;
        else
            pg = 1'b0;
        #7;
        check_off(where);
        balance = b;
        if (name == "en")
            en = 1'b1;
        else
            pg = 1'b1;
        #300;
        check_off($sformatf("%s, 300 ns later", where));
        start_clock;
        finish(where, $realtime);
    endtask

    real fractions[4] = '{-0.4, -0.1, 0.1, 0.4};

    // the whole stimulus at one setting
    task automatic exercise;
        integer c, k, i, n, width;
        real offset;
        realtime search_start;
        logic [3:0] setting;

        // every code as the balance point, a tenth and four tenths of an LSB either side
        for (c = 0; c < 16; c = c + 1)
            for (k = 0; k < 4; k = k + 1)
                calibrate($sformatf("balance sweep at code %0d", c), c + fractions[k]);
        calibrate("balance below the range", -1.3);
        calibrate("balance above the range", 16.7);

        // en dropped in mid-search, and after done
        for (i = 0; i < 9; i = i + 1) begin
            n = 1 + (settle_cycles_of(quarter) + 4 * bit_cycles_of(quarter)) * i / 8;
            @(negedge clk);
            en = 1'b0;
            cycles(3);
            balance = 2.6 + 1.4 * i;
            @(negedge clk);
            en = 1'b1;
            cycles(n);
            #7;
            en = 1'b0;
            check_off($sformatf("en dropped %0d cycles after release", n));
            cycles(4);
            #3;
            balance = 12.9 - 1.15 * i;
            en = 1'b1;
            finish($sformatf("en dropped %0d cycles after release", n), $realtime);
        end

        // pg dropped in mid-search
        calibrate("before the pg drop", 5.6);
        en = 1'b0;
        cycles(2);
        en = 1'b1;
        cycles(settle_cycles_of(quarter) + 12);
        pg = 1'b0;
        check_off("pg dropped in mid-search");
        cycles(5);
        pg = 1'b1;
        finish("pg dropped in mid-search", $realtime);

        // cal dropped in mid-search
        for (i = 0; i < 4; i = i + 1) begin
            n = (settle_cycles_of(quarter) + 4 * bit_cycles_of(quarter)) * (i + 1) / 5;
            calibrate("before the cal drop", 3.1 + 3.0 * i);
            @(negedge clk);
            en = 1'b0;
            cycles(2);
            en = 1'b1;
            cycles(n);
            #11;
            cal = 1'b0;
            for (k = 0; k < 16; k = k + 5) begin
                t = k;
                check_manual($sformatf("cal dropped after %0d cycles", n));
            end
            cycles(4);
            balance = 14.4 - 3.0 * i;
            #5;
            cal = 1'b1;
            finish($sformatf("cal raised again after %0d cycles", n), $realtime);
        end

        // cal low with the clock stopped in mid-search, in the settling of bit 2
        balance = 6.6;
        @(negedge clk);
        en = 1'b0;
        cycles(2);
        en = 1'b1;
        cycles(2 + settle_cycles_of(quarter) + bit_cycles_of(quarter) + 3 * quarter + quarter / 2);
        stop_clock;
        #100;
        cal = 1'b0;
        for (k = 0; k < 16; k = k + 1) begin
            t = k;
            check_manual("cal low with the clock stopped");
            #50;
        end
        balance = 9.7;
        cal = 1'b1;
        #100;
        check_off("cal raised with the clock stopped");
        start_clock;
        finish("new search after cal low with the clock stopped", $realtime);

        // cal low after done
        calibrate("before cal low after done", 11.1);
        cal = 1'b0;
        t = 4'b1001;
        check_manual("cal low after done");
        stop_clock;
        t = 4'b0110;
        check_manual("cal low after done, clock stopped");
        start_clock;
        cycles(5);
        balance = 1.4;
        #9;
        cal = 1'b1;
        finish("cal raised again after done", $realtime);

        // manual mode while en is low
        en = 1'b0;
        cal = 1'b0;
        t = 4'b1110;
        check_manual("cal low with en low");
        stop_clock;
        t = 4'b0011;
        check_manual("cal low with en low, clock stopped");
        start_clock;
        cycles(3);
        balance = 8.9;
        cal = 1'b1;
        en = 1'b1;
        finish("cal and en raised together", $realtime);

        // en and cal changed at every phase of the clock
        for (i = 0; i < PHASES; i = i + 1) begin
            offset = period * i / PHASES;
            balance = 15.6 * ((i * 7) % PHASES) / PHASES;
            calibrate("before the phase sweep", balance);
            en = 1'b0;
            cycles(2);
            @(posedge clk);
            #(offset);
            en = 1'b1;
            cycles(5 + 4 * i * quarter / 4);
            #(offset);
            en = 1'b0;
            check_off($sformatf("en dropped at %0.1f ns after the edge", offset));
            cycles(3);
            balance = 15.6 * ((i * 11 + 3) % PHASES) / PHASES - 0.3;
            #(offset);
            en = 1'b1;
            finish($sformatf("en changed at %0.1f ns after the edge", offset), $realtime);

            cycles(2);
            @(posedge clk);
            #(offset);
            cal = 1'b0;
            check_manual($sformatf("cal dropped at %0.1f ns after the edge", offset));
            cycles(3);
            balance = 15.6 * ((i * 13 + 5) % PHASES) / PHASES;
            #(offset);
            cal = 1'b1;
            cycles(7 + 4 * i * quarter / 4);
            #(offset);
            cal = 1'b0;
            check_manual($sformatf("cal dropped in mid-search at %0.1f ns after the edge", offset));
            cycles(4);
            #(offset);
            cal = 1'b1;
            finish($sformatf("cal changed at %0.1f ns after the edge", offset), $realtime);
        end

        // cal pulses of one to five cycles after done, at every phase of the clock
        for (width = 1; width <= 5; width = width + 1)
            for (i = 0; i < PHASES; i = i + 1) begin
                offset = period * i / PHASES;
                calibrate("before the cal pulse", 15.6 * ((i * 7 + width) % PHASES) / PHASES + 0.2);
                cycles(2);
                @(posedge clk);
                #(offset);
                cal = 1'b0;
                check_manual($sformatf("cal pulse of %0d cycles at %0.1f ns after the edge", width, offset));
                balance = 15.6 * ((i * 11 + 3 * width) % PHASES) / PHASES + 0.2;
                cycles(width);
                #(offset);
                cal = 1'b1;
                finish($sformatf("cal pulse of %0d cycles at %0.1f ns after the edge", width, offset), $realtime);
            end

        // en and pg pulses with the clock stopped after done
        pulse_stopped("en", 1'b0, 4.3);
        pulse_stopped("en", 1'b1, 12.2);
        pulse_stopped("pg", 1'b0, 0.8);
        pulse_stopped("pg", 1'b1, 9.1);

        // cq changed at every cycle of the settling and of bit 2; the search keeps its setting
        setting = cq;
        n = settle_cycles_of(quarter) + 2 * bit_cycles_of(quarter);
        for (i = 0; i < n; i = i + 1) begin
            if (i >= 3 && i < settle_cycles_of(quarter) - 3 && i % 4 != 0)
                continue;
            restart(15.6 * ((i * 7 + 2) % PHASES) / PHASES);
            search_start = $realtime;
            cycles(3 + i);
            #(period * (i % PHASES) / PHASES);
            cq = i % 2 ? 4'd15 : 4'd0;
            finish($sformatf("cq changed %0d cycles into the search", i), search_start);
            cq = setting;
        end

        // hg dropped for a cycle at every cycle of bit 2, and low through a whole search
        n = bit_cycles_of(quarter);
        for (i = 0; i < n; i = i + 1) begin
            restart(15.6 * ((i * 11 + 4) % PHASES) / PHASES + 0.1);
            search_start = $realtime;
            cycles(2 + settle_cycles_of(quarter) + bit_cycles_of(quarter) + i);
            #(period * (i % PHASES) / PHASES);
            hg = 1'b0;
            cycles(1);
            hg = 1'b1;
            finish($sformatf("hg dropped %0d cycles into bit 2", i), search_start);
        end
        hg = 1'b0;
        calibrate("hg low through a search", 6.4);
        cycles(2);
        hg = 1'b1;

        // outputs held with the clock stopped after done
        calibrate("before the clock stop", 10.4);
        stop_clock;
        t = 4'b0000;
        for (k = 0; k < 10; k = k + 1) begin
            #500;
            check_held("clock stopped after done", nearest(balance));
        end
        start_clock;
        cycles(10);
        #1;
        check_held("clock restarted after done", nearest(balance));
        t = 4'b0101;
    endtask

    initial begin : stimulus
        integer s;

        // start from unknown registers, cleared by a pg pulse
        balance = 9.4;
        cycles(10);
        pg = 1'b0;
        cycles(3);
        #13;
        pg = 1'b1;
        finish("start from unknown registers", $realtime);

        for (s = 0; s < SETTINGS; s = s + 1) begin
            @(negedge clk);
            en = 1'b0;
            period = 1000.0 / reference_mhz[s];
            cq = reference_cq[s];
            quarter = cq < 4 ? 4 : cq;
            cycles(3);
            en = 1'b1;
            $display("setting %0d: %0.1f MHz, cq %0d", s, reference_mhz[s], cq);
            exercise;
        end

        $display("runs = %0d", runs);
        $display("longest_done_ns = %0.1f", longest);
        $display("gated_edges = %0d", gated_edges);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin : watchdog
        #(WATCHDOG);
        fail("bench still running at the watchdog");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
