# Slot sequencer layout

The slot sequencer (rtl/arlem_sequencer.sv, top arlem_sequencer) is placed and routed by the stock
OpenROAD-flow-scripts of the kit on sky130hd. `make flow` runs flow/run.sh, which calls the flow
with its results under build/flow, then times the routed design with one Liberty corner loaded at
a time and prints the worst setup slack, the worst hold slack and the detailed router's final
violation count. No file is written outside the run folder.

## Floorplan

| item | value |
|---|---|
| die | 60 um x 60 um |
| core | 5.52 um to 54.28 um by 5.44 um to 54.4 um |
| placement density | 0.45 |
| cells after synthesis | 58 (23 registers) |
| instances in the final layout | 349, with taps and fill |
| design utilisation | 46 % (1099 um^2) |

The die is fixed rather than derived from utilisation, so the power grid of the platform (met4 and
met5 straps on a 27 um pitch) has at least two straps in each direction.

## Corners

The flow repairs the slow and fast corners together (CORNERS = slow fast), with a hold margin of
0.1 ns. The slow corner is sky130_fd_sc_hd__ss_n40C_1v60 and the fast one
sky130_fd_sc_hd__ff_100C_1v95, next to the project's ss_cold and ff_hot corners. Timing repair
after clock tree synthesis runs from flow/post_cts.tcl once the SDC has been read again with the
tree built, so the port delays count from the mean clock arrival at the registers.

## Constraints

| port | constraint | reason |
|---|---|---|
| clk_slot | 97.65625 ns, high for 45 % | shortest half-slot at the allowed duty |
| clk_fs | input delay -35 ns to +35 ns from the rising edge | skew allowed against CLK_SLOT, sampled on the falling edge |
| bit_in | input delay 0 ns to 35 ns from the rising edge | comparator valid 30 ns after STROBE, plus the output budget |
| rst_n, single | 10 ns maximum delay, no hold check | asynchronous, synchronised or loaded while reset is low |
| strobe | valid within 5 ns of the rising edge | output budget |
| dout | valid within 5 ns of the falling edge | output budget |
| charge, dump_p, dump_n | valid within 5 ns of the edge that launched them, rising or falling | output budget; the slot-0 units dump from rising edges and charge from falling ones |
| outputs | 10 fF load (STROBE 20 fF), 0.5 ns maximum transition | gate of a minimum inverter and its wire |
| inputs | driven by sky130_fd_sc_hd__inv_1 | receiver inverters |

Falling-to-rising paths carry an extra 9.77 ns of setup uncertainty, because the low phase shrinks
to 43.9 ns at 55 % duty. Cell and net delays are derated by 5 % early and late. The whole design
has a maximum transition of 1 ns.

## Results

Run `make -f mk/flow.mk flow FLOW_DIR=build/work/lead/flow` (1 min 58 s wall, 1 min 45 s CPU), from the
routed layout with the flow's OpenRCX extraction at nominal RC:

| corner | setup slack | hold slack | flops that take bit_in |
|---|---|---|---|
| slow | 2.661 ns | 0.394 ns | 1 |
| fast | 4.192 ns | 0.155 ns | 1 |

The setup figure is the 5 ns output budget of DOUT, and the hold figure is the removal check of
the synchronised reset. The judge lists the end points of every timing path from bit_in, so a
second flop that samples BIT shows as bit_in_flops = 2 (row sequencer_bit_flops). The detailed router ends with no violation. Slew and capacitance limits
are met at both corners.
