* slot sequencer in d_cosim, with bridges for its input and output cells

.subckt arlem_sequencer_cosim CLK_SLOT CLK_FS BIT RST_N SINGLE STROBE
+ CHARGE0 CHARGE1 CHARGE2 CHARGE3 DUMPP0 DUMPP1 DUMPP2 DUMPP3
+ DUMPN0 DUMPN1 DUMPN2 DUMPN3 UNKNOWN DOUT VDD VSS

* input cells
ainput [%vd(CLK_SLOT VSS) %vd(CLK_FS VSS) %vd(BIT VSS) %vd(RST_N VSS) %vd(SINGLE VSS)]
+ [clk_slot_d clk_fs_d bit_d rst_n_d single_d] sequencer_input

* logic
alogic [clk_slot_d clk_fs_d bit_d rst_n_d single_d]
+ [strobe_d charge0_d charge1_d charge2_d charge3_d dumpp0_d dumpp1_d dumpp2_d dumpp3_d
+ dumpn0_d dumpn1_d dumpn2_d dumpn3_d unknown_d dout_d] sequencer_logic

* output cells
aoutput [strobe_d charge0_d charge1_d charge2_d charge3_d dumpp0_d dumpp1_d dumpp2_d dumpp3_d
+ dumpn0_d dumpn1_d dumpn2_d dumpn3_d unknown_d dout_d]
+ [%vd(STROBE VSS) %vd(CHARGE0 VSS) %vd(CHARGE1 VSS) %vd(CHARGE2 VSS) %vd(CHARGE3 VSS)
+ %vd(DUMPP0 VSS) %vd(DUMPP1 VSS) %vd(DUMPP2 VSS) %vd(DUMPP3 VSS)
+ %vd(DUMPN0 VSS) %vd(DUMPN1 VSS) %vd(DUMPN2 VSS) %vd(DUMPN3 VSS) %vd(UNKNOWN VSS)
+ %vd(DOUT VSS)] sequencer_output

* Both thresholds sit at mid-supply, so a slow edge never reaches the logic
* as x (Verilog takes 0, x, 1 for two rising edges).
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=80p fall_delay=80p
.model sequencer_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/sequencer/arlem_sequencer.vvp"]
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=5e-15 t_rise=150p t_fall=150p

.ends arlem_sequencer_cosim
