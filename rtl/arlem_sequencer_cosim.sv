`timescale 1ns / 1ns

// d_cosim maps its first port bit to the leftmost bit of a vector, so the
// vectors run from 0 upwards and bit i is d_cosim pin i.
module arlem_sequencer_cosim (
    input  logic [0:4]  pins_in,
    output logic [0:14] pins_out
);

    logic       clk_slot;
    logic       clk_fs;
    logic       bit_in;
    logic       rst_n;
    logic       single;
    logic       strobe;
    logic       dout;
    logic [3:0] charge;
    logic [3:0] dump_p;
    logic [3:0] dump_n;
    logic       unknown = 1'b0;

    assign {clk_slot, clk_fs, bit_in, rst_n, single} = pins_in;

    arlem_sequencer core (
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

    // sticky unknown flag
    // Checked one time unit (1 ns) after each change, so the delta steps of a
    // clock edge are not taken for an unknown value. The first check runs
    // without any change, because registers that no reset reached stay x
    // silently. The unit is 1 ns because the Icarus shim reports every analog
    // backtrack longer than one unit as an error.
    logic armed = 1'b0;

    initial #1 armed = 1'b1;

    always @(armed or pins_in or rst_n or strobe or dout or charge or dump_p or dump_n)
        #1 if (armed && (^{pins_in, rst_n, strobe, dout, charge, dump_p, dump_n}) === 1'bx)
            unknown = 1'b1;

    assign pins_out = {strobe,
                       charge[0], charge[1], charge[2], charge[3],
                       dump_p[0], dump_p[1], dump_p[2], dump_p[3],
                       dump_n[0], dump_n[1], dump_n[2], dump_n[3],
                       unknown, dout};

endmodule
