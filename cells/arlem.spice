* arlem: the modulator core, from the input resistors to the comparator
.subckt arlem INP INN VREFP VREFN VCM CLK_FS CLK_SLOT CLK_FS_R CLK_SLOT_R STROBE
+ CHARGE0 CHARGE1 CHARGE2 CHARGE3 DUMPP0 DUMPP1 DUMPP2 DUMPP3 DUMPN0 DUMPN1 DUMPN2 DUMPN3 BIT VDD VSS

XBIAS IBOTA IBGMC VDD VSS arlem_bias
XFE INP INN VGP VGN X1P X1N X1P X1N VREFP VREFN VCM IBOTA CHARGE0 CHARGE1 CHARGE2 CHARGE3
+ DUMPP0 DUMPP1 DUMPP2 DUMPP3 DUMPN0 DUMPN1 DUMPN2 DUMPN3 VDD VSS arlem_frontend
XGMC X1P X1N X2P X2N VCM IBGMC VDD VSS arlem_gmc
XCMP X2P X2N STROBE BIT BITB VDD VSS arlem_comparator

* clock receivers
* two minimum inverters each, the second one drives the sequencer's input cell
XMRF1N CLKFSB CLK_FS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRF1P CLKFSB CLK_FS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRF2N CLK_FS_R CLKFSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRF2P CLK_FS_R CLKFSB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRS1N CLKSLOTB CLK_SLOT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRS1P CLKSLOTB CLK_SLOT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRS2N CLK_SLOT_R CLKSLOTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRS2P CLK_SLOT_R CLKSLOTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
CWX2P X2P VSS 20f
CWX2N X2N VSS 20f
CWBIT BIT VSS 10f
CWSTROBE STROBE VSS 10f
.ends arlem
