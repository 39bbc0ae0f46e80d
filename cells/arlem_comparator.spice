* arlem_comparator: pmos-input strongarm, equal inverter buffers and a nand sr latch
* The input common mode is 0.7 V, so the pair is pmos and the latch resets low. Q is high when INP > INN:
* then the pair's INP side conducts less, XN and ON rise first, ON wins, ONB falls and sets Q.
* The two O nodes each carry one inverter and nothing else, so their loads are equal and do not depend
* on what the latch holds (design failure note on the comparator's wrong sign at small inputs).
.subckt arlem_comparator INP INN CLK Q QB VDD VSS

* clock inverter
* twice minimum width, it drives the tail and four reset gates; pmos twice the nmos
XMCKN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCKP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* tail
* minimum width and 1 um long, it passes at most 11 uA at tt (6 uA at ss_cold, 17 uA at ff_hot), so
* the X nodes take 0.35 to 0.85 ns to reach 0.3 V with the pair saturated, and the O nodes start apart
* by 4 to 12 times the input, against 0.3 to 3.5 times with a 2/0.15 tail; a 1 mV input is decided in
* 1.6 to 4.8 ns over the corners, against 30 ns allowed
XMT TAIL CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* W L 1.4 um2, offset some mV, which the two integrators ahead divide down
XMP1 XP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 XN INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch
* near-minimum cross-coupled pairs; the tail sets their current, so they cost no power of their own
XMP3 OP ON XP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 ON OP XN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN6 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset, while CLK is low
* minimum devices discharge the four nodes within the 195 ns low phase
XMR1 XP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 XN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 OP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 ON CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffers, one minimum inverter on each O node
* pmos twice the nmos puts the threshold near mid-supply, above the 0.5 to 0.6 V that both O nodes
* reach together before they split, so the losing side's buffer does not switch; both start high at
* every strobe, so each O node sees the same load whatever the latch holds
XMBOPN OPB OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBOPP OPB OP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBONN ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBONP ONB ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sr latch of two nand gates, set by ONB low: Q = nand(ONB, QB), QB = nand(OPB, Q)
* minimum devices: it drives only the sequencer's input cell, and minimum widths keep the leakage
* that dominates the comparator's supply current at ff_hot small
XMQN1 Q ONB QM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQN2 QM QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQP1 Q ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1 QB OPB QBM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2 QBM Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP1 QB OPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends arlem_comparator
