`timescale 1ns / 1ns

module arlem_sequencer (
    input  logic       clk_slot,
    input  logic       clk_fs,
    input  logic       bit_in,
    input  logic       rst_n,
    input  logic       single,
    output logic       strobe,
    output logic       dout,
    output logic [3:0] charge,
    output logic [3:0] dump_p,
    output logic [3:0] dump_n
);

    // reset release synchroniser
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk_slot or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // mode strap
    // SINGLE is loaded on every slot clock while RST_N is low and held
    // afterwards, so the clocks must run during reset.
    logic single_mode;

    always_ff @(posedge clk_slot)
        if (!rst_n)
            single_mode <= single;

    // frame detection on falling edges
    // Both samples leave reset high, so slot 0 is found only after a low
    // sample has been seen and a release inside slot 1 cannot fake it.
    logic frame_now;
    logic frame_last;

    always_ff @(negedge clk_slot or negedge run_n)
        if (!run_n) begin
            frame_now  <= 1'b1;
            frame_last <= 1'b1;
        end else begin
            frame_now  <= clk_fs;
            frame_last <= frame_now;
        end

    // slot count on rising edges
    logic [1:0] slot;
    logic [1:0] next_slot;
    logic       aligned;
    logic       align_now;

    assign align_now = !aligned && frame_now && !frame_last;
    assign next_slot = align_now ? 2'd1 : slot + 2'd1;

    always_ff @(posedge clk_slot or negedge run_n)
        if (!run_n) begin
            slot    <= 2'd0;
            aligned <= 1'b0;
        end else begin
            slot <= next_slot;
            if (align_now)
                aligned <= 1'b1;
        end

    // period bit
    // BIT is sampled by this one flop, at the slot-0 falling edge after a
    // strobe. It is the output DOUT and sets the polarity of every dump, so
    // a BIT that moves near the edge cannot split the DAC from the output.
    logic period_start;
    logic armed;
    logic armed_next;

    assign period_start = strobe && slot == 2'd0;
    assign armed_next   = armed || period_start;

    always_ff @(negedge clk_slot or negedge run_n)
        if (!run_n) begin
            dout  <= 1'b0;
            armed <= 1'b0;
        end else if (period_start) begin
            dout  <= bit_in;
            armed <= 1'b1;
        end

    // cap windows
    // A cap of slot 0 (every cap in SINGLE mode) cannot dump on the edge that
    // takes the bit. It dumps from the rising edge of slot 1 to the falling
    // edge in slot 2, so its window ends as the packet of slot 2 starts and
    // never while the packet of slot 1 is settling, and it charges from the
    // rising edge of slot 3 to the falling edge in slot 0. The other caps dump
    // from the falling edge in their slot and charge for the two slots from
    // the rising edge two slots after it.
    logic [3:0] first;
    logic [3:0] charge_next;
    logic [3:0] dump_next;
    logic       first_charge_next;
    logic       first_dump_next;

    for (genvar k = 0; k < 4; k++) begin : g_cap
        localparam logic [1:0] DUMP_SLOT = k;
        logic [1:0] own_slot;
        logic [1:0] charge_offset;

        assign own_slot       = single_mode ? 2'd0 : DUMP_SLOT;
        assign charge_offset  = next_slot - own_slot - 2'd2;
        assign charge_next[k] = aligned && charge_offset < 2'd2;
        assign dump_next[k]   = armed_next && slot == own_slot;
    end

    assign first             = single_mode ? 4'b1111 : 4'b0001;
    assign first_charge_next = aligned && (next_slot == 2'd3 || next_slot == 2'd0);
    assign first_dump_next   = armed && (next_slot == 2'd1 || next_slot == 2'd2);

    // rising-edge flops: strobe, other charges, first caps' windows
    logic [3:0] other_charge;
    logic       first_charge;
    logic       first_dump_p;
    logic       first_dump_n;

    always_ff @(posedge clk_slot or negedge run_n)
        if (!run_n) begin
            strobe       <= 1'b0;
            other_charge <= 4'b0000;
            first_charge <= 1'b0;
            first_dump_p <= 1'b0;
            first_dump_n <= 1'b0;
        end else begin
            strobe       <= aligned && !next_slot[1];
            other_charge <= charge_next & ~first;
            first_charge <= first_charge_next;
            first_dump_p <= dout && first_dump_next;
            first_dump_n <= !dout && first_dump_next;
        end

    // falling-edge flops: other dumps, ends of the first caps' windows
    logic [3:0] other_dump_p;
    logic [3:0] other_dump_n;
    logic       first_charge_end;
    logic       first_dump_end;

    always_ff @(negedge clk_slot or negedge run_n)
        if (!run_n) begin
            other_dump_p     <= 4'b0000;
            other_dump_n     <= 4'b0000;
            first_charge_end <= 1'b0;
            first_dump_end   <= 1'b0;
        end else begin
            other_dump_p     <= dout ? dump_next & ~first : 4'b0000;
            other_dump_n     <= dout ? 4'b0000 : dump_next & ~first;
            first_charge_end <= slot == 2'd0;
            first_dump_end   <= slot == 2'd2;
        end

    // Each window of a first cap rises with a rising-edge flop and ends when
    // a falling-edge flop rises, half a slot before the first one falls. The
    // flops of a window never change on the same edge, and first is a strap,
    // so the outputs do not glitch.
    assign charge = other_charge | {4{first_charge && !first_charge_end}} & first;
    assign dump_p = other_dump_p | {4{first_dump_p && !first_dump_end}} & first;
    assign dump_n = other_dump_n | {4{first_dump_n && !first_dump_end}} & first;

endmodule
