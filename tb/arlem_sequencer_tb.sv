`timescale 1ns / 1ps

module arlem_sequencer_tb;

    localparam real SLOT_NS        = 97.65625;
    localparam real PERIOD_NS      = 4.0 * SLOT_NS;
    localparam real MIN_GAP_NS     = 43.9;
    localparam real SETTLE_NS      = 1.0;
    localparam int  START_PERIODS  = 3;
    localparam int  SHOWN_MESSAGES = 20;
    localparam real TIME_LIMIT_NS  = 200000.0;

    logic       clk_slot = 1'b0;
    logic       clk_fs   = 1'b0;
    logic       bit_in   = 1'b0;
    logic       rst_n    = 1'b1;
    logic       single   = 1'b0;
    logic       strobe;
    logic       dout;
    logic [3:0] charge;
    logic [3:0] dump_p;
    logic [3:0] dump_n;

    arlem_sequencer dut (
        .clk_slot(clk_slot),
        .clk_fs  (clk_fs),
        .bit_in  (bit_in),
        .rst_n   (rst_n),
        .single  (single),
        .strobe  (strobe),
        .dout    (dout),
        .charge  (charge),
        .dump_p  (dump_p),
        .dump_n  (dump_n)
    );

    int failures        = 0;
    int unknown_outputs = 0;
    int starts          = 0;
    int dumps_seen [0:1] = '{0, 0};
    int seed            = 1151;

    real     duty      = 0.5;
    real     skew_ns   = 0.0;
    int      half      = 0;
    int      period    = 0;
    realtime edge_time = 0.0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN_MESSAGES)
            $display("FAIL %0.3f ns h%0d: %s", $realtime, half, message);
    endtask

    // clock generator
    // CLK_FS rises by the skew after the rising edge that starts h0 and
    // falls two slots later. Duty and skew are taken once per period.
    initial begin
        real period_duty;
        real period_skew;

        #5;
        forever begin
            period_duty = duty;
            period_skew = skew_ns;
            for (int slot = 0; slot < 4; slot++) begin
                if (slot == 0)
                    period++;
                half      = 2 * slot;
                edge_time = $realtime;
                clk_slot  = 1'b1;
                if (slot == 3) begin
                    clk_fs <= #(SLOT_NS + period_skew) 1'b1;
                    clk_fs <= #(3.0 * SLOT_NS + period_skew) 1'b0;
                end
                #(SETTLE_NS) check_half_slot();
                #(period_duty * SLOT_NS - SETTLE_NS);

                half      = 2 * slot + 1;
                edge_time = $realtime;
                clk_slot  = 1'b0;
                #(SETTLE_NS) check_half_slot();
                #((1.0 - period_duty) * SLOT_NS - SETTLE_NS);
            end
        end
    end

    // comparator
    // The bit of each period is drawn when STROBE rises and reaches BIT
    // 5 ns to 30 ns later. BIT is x from a reset until the first decision
    // after it, so a dump taken before a valid bit shows up as unknown.
    // In one period of four BIT flips again 55 ns to 90 ns after STROBE,
    // after the sequencer has taken it, and the dumps and DOUT must keep
    // the bit taken.
    logic period_bit [0:7];
    int   late_flips = 0;

    always @(posedge strobe) begin
        logic next_bit;
        real  delay_ns;
        real  flip_ns;

        next_bit = $random(seed) & 1;
        delay_ns = 5.0 + ($unsigned($random(seed)) % 26);
        flip_ns  = 55.0 + ($unsigned($random(seed)) % 36);
        period_bit[period % 8] = next_bit;
        bit_in <= #(delay_ns) next_bit;
        if ($unsigned($random(seed)) % 4 == 0) begin
            bit_in <= #(flip_ns) !next_bit;
            late_flips++;
        end
    end

    // reference schedule
    logic    mode         = 1'b0;
    logic    released     = 1'b0;
    logic    started      = 1'b0;
    int      start_period = 0;
    int      release_period = 0;
    realtime reset_time   = -1.0;

    function automatic logic in_window(input int first_half, input int length, input int now_half);
        return (((now_half - first_half) % 8 + 8) % 8) < length;
    endfunction

    task automatic check_half_slot();
        logic [3:0] charge_expected;
        logic [3:0] charge_window;
        logic [3:0] dump_p_expected;
        logic [3:0] dump_n_expected;
        logic       strobe_expected;
        logic       dout_expected;

        if (!rst_n) begin
            if ({strobe, dout, charge, dump_p, dump_n} !== 14'b0)
                fail($sformatf("outputs %b while RST_N is low", {strobe, dout, charge, dump_p, dump_n}));
            return;
        end
        if (!released)
            return;
        if ((^{strobe, dout, charge, dump_p, dump_n}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= SHOWN_MESSAGES)
                $display("UNKNOWN %0.3f ns h%0d: %b", $realtime, half, {strobe, dout, charge, dump_p, dump_n});
            return;
        end

        if (!started && half == 0 && period - release_period > START_PERIODS)
            fail("no strobe within three periods of reset release");

        // A cap of slot 0 dumps in h2 to h4 and charges in h6 to h0, the
        // others dump from h(2k+1) for two half-slots and charge from
        // h(2k+4) for four. DOUT holds the bit taken in h1 until the next h1.
        strobe_expected = started && half < 4;
        if (started && (half >= 1 || period > start_period))
            dout_expected = period_bit[(half >= 1 ? period : period - 1) % 8];
        else
            dout_expected = 1'b0;
        for (int k = 0; k < 4; k++) begin
            int own;
            int first_half;
            int dump_period;
            own = mode ? 0 : k;
            first_half = own == 0 ? 2 : 2 * own + 1;
            charge_window[k] = own == 0 ? in_window(6, 3, half) : in_window(2 * own + 4, 4, half);
            dump_period = (half < first_half) ? period - 1 : period;
            if (started && dump_period >= start_period && in_window(first_half, own == 0 ? 3 : 2, half)) begin
                dump_p_expected[k] = period_bit[dump_period % 8];
                dump_n_expected[k] = !period_bit[dump_period % 8];
                dumps_seen[mode]++;
            end else begin
                dump_p_expected[k] = 1'b0;
                dump_n_expected[k] = 1'b0;
            end
        end
        charge_expected = started ? charge_window : (charge & charge_window);

        if (strobe !== strobe_expected)
            fail($sformatf("STROBE %b, expected %b", strobe, strobe_expected));
        if (dout !== dout_expected)
            fail($sformatf("DOUT %b, expected %b", dout, dout_expected));
        if (charge !== charge_expected)
            fail($sformatf("CHARGE %b, expected %b", charge, charge_expected));
        if (dump_p !== dump_p_expected || dump_n !== dump_n_expected)
            fail($sformatf("DUMPP %b DUMPN %b, expected %b %b",
                           dump_p, dump_n, dump_p_expected, dump_n_expected));
    endtask

    always @(posedge strobe) begin
        if (half != 0)
            fail("STROBE rose outside the start of h0");
        if (rst_n && released && !started) begin
            started      = 1'b1;
            start_period = period;
            starts++;
        end
    end

    always @(negedge rst_n) begin
        reset_time = $realtime;
        released   = 1'b0;
        started    = 1'b0;
        bit_in     = 1'bx;
        #0.01;
        if (!rst_n && {strobe, dout, charge, dump_p, dump_n} !== 14'b0)
            fail("outputs not cleared by RST_N");
    end

    always @(posedge rst_n) begin
        mode           = single;
        released       = 1'b1;
        started        = 1'b0;
        release_period = period;
    end

    // overlap, gap and glitch checks on every output change
    logic [3:0] charge_last = 4'b0;
    logic [3:0] dump_last   = 4'b0;
    realtime    charge_fall [0:3] = '{-1.0e6, -1.0e6, -1.0e6, -1.0e6};
    realtime    dump_fall   [0:3] = '{-1.0e6, -1.0e6, -1.0e6, -1.0e6};

    always @(strobe or dout or charge or dump_p or dump_n) begin
        if ($realtime != edge_time && $realtime != reset_time)
            fail("an output moved between clock edges");
        if (released && (^{strobe, dout, charge, dump_p, dump_n}) === 1'bx)
            unknown_outputs++;

        for (int k = 0; k < 4; k++) begin
            logic dumping;
            dumping = dump_p[k] | dump_n[k];
            if (charge[k] === 1'b1 && dumping === 1'b1)
                fail($sformatf("cap %0d charges and dumps at once", k));
            if (dump_p[k] === 1'b1 && dump_n[k] === 1'b1)
                fail($sformatf("cap %0d dumps both polarities", k));

            if (charge[k] === 1'b1 && charge_last[k] !== 1'b1 && $realtime - dump_fall[k] < MIN_GAP_NS)
                fail($sformatf("cap %0d charges %0.1f ns after its dump", k, $realtime - dump_fall[k]));
            if (charge[k] !== 1'b1 && charge_last[k] === 1'b1)
                charge_fall[k] = $realtime;
            if (dumping === 1'b1 && dump_last[k] !== 1'b1 && $realtime - charge_fall[k] < MIN_GAP_NS)
                fail($sformatf("cap %0d dumps %0.1f ns after its charge", k, $realtime - charge_fall[k]));
            if (dumping !== 1'b1 && dump_last[k] === 1'b1)
                dump_fall[k] = $realtime;

            charge_last[k] = charge[k];
            dump_last[k]   = dumping;
        end
    end

    // test sequence
    task automatic wait_periods(input real count);
        #(count * PERIOD_NS);
    endtask

    task automatic run_case(input real case_duty, input real case_skew, input logic first_mode,
                            input int phase);
        duty    = case_duty;
        skew_ns = case_skew;
        single  = first_mode;
        wait_periods(2.0);

        // from reset, SINGLE toggled while running
        #(phase * 0.29 * SLOT_NS + 7.3) rst_n = 1'b1;
        wait_periods(5.0);
        #(phase * 0.41 * SLOT_NS + 11.9) single = !single;
        wait_periods(4.0);

        // SINGLE picked up across a reset
        #(phase * 0.17 * SLOT_NS + 23.1) rst_n = 1'b0;
        wait_periods(0.6);
        #(phase * 0.23 * SLOT_NS + 3.7) rst_n = 1'b1;
        wait_periods(6.0);
        #(13.3) rst_n = 1'b0;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        run_case(0.45,   0.0, 1'b0, 0);
        run_case(0.55,   0.0, 1'b1, 1);
        run_case(0.45,  35.0, 1'b0, 2);
        run_case(0.55,  35.0, 1'b1, 3);
        run_case(0.45, -35.0, 1'b1, 4);
        run_case(0.55, -35.0, 1'b0, 5);
        run_case(0.45,  35.0, 1'b1, 6);
        run_case(0.55, -35.0, 1'b1, 7);
        wait_periods(1.0);

        // every run must have started and dumped in both modes
        if (starts != 16)
            fail($sformatf("%0d of 16 runs started", starts));
        if (dumps_seen[0] == 0 || dumps_seen[1] == 0)
            fail("a mode was never exercised");
        if (late_flips == 0)
            fail("BIT never flipped after it was taken");
        $display("checked %0d dump half-slots in four-slot mode and %0d in single mode, %0d late flips of BIT",
                 dumps_seen[0], dumps_seen[1], late_flips);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(TIME_LIMIT_NS);
        $display("time limit reached");
        $fatal(1);
    end

endmodule
