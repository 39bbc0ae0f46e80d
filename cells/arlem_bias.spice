* arlem_bias: constant-gm bias with start-up
.subckt arlem_bias IB_OTA IB_GMC VDD VSS

* pmos pair
* The pair runs in moderate inversion because pfet_01v8_lvt reaches its weak-inversion gm/ID of 27
* only below about 0.1 nA/um. Its n of 2.21 is 1/(UT gm/ID) from the tt table between the two
* current densities, so I R = n UT ln 8 still holds.
* gm/ID 15.7, 49 nA/um, L 2 for gm/gds 135
XMP1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* eight units of XMP1, gm/ID 19, 6 nA/um; wells on their own source so that the body effect drops out
XMP2A sense pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2B sense pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2C sense pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2D sense pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2E sense pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2F sense pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2G sense pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2H sense pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 118 kOhm for 1 uA, n UT ln 8 = 118 mV at 27 C
XR VDD degen VSS sky130_fd_pr__res_high_po w=0.35 l=118

* nmos mirror with self-biased cascode
* 250 kOhm, lifts the sense node 0.2 to 0.3 V above the cascode gate for the start-up detector
XRS sense cascode VSS sky130_fd_pr__res_high_po w=0.35 l=250
* 250 kOhm, 0.2 to 0.3 V across it sets VDS of the bottom devices
XRB cascode ngate VSS sky130_fd_pr__res_high_po w=0.35 l=250
* gm/ID 19, 0.5 uA/um, L 1 for gm/gds 166
XMC2 ngate cascode right VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 14, 0.5 uA/um, L 4 for gm/gds 316 and matching
XMN2 right ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XMC2
XMC1 pgate cascode left VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XMN2
XMN1 left ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs
* cascoded, because the pins sit at 0.8 V or more at 1.62 V and the pair needs about 0.35 V
* two units of XMC2 and XMN2 for 2 uA
XMCOA IB_OTA cascode otasource VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCOB IB_OTA cascode otasource VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNOA otasource ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNOB otasource ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one unit for 1 uA
XMCG IB_GMC cascode gmcsource VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNG gmcsource ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* The detector compares the sense node with VDD and VSS, never with pgate. At ss and -40 C the core
* can sit at a few nA for hundreds of us with pgate near VDD and sense near 0.47 V, and a pgate
* sourced detector reads that state as biased.
* vsg 0.6 to 0.78 V once biased (under 3 nA at ff, 1.98 V), 24 nA/um at 1.15 V when sense is near 0.47 V at ss
XMPU kick sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down, L 16 because L 20 gives nan at zero bias at ss, -40 C. Its source is on VSS:
* on the probe node, which the injector lifts to 1 V, body effect held it off for 13 us after a 1 us ramp.
XMND kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 12 uA/um at 0.9 V, pulls pgate down while kick is high
XMSU pgate kick probe VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* carries the injector's current; same size as XR so that one replica reads both
XRSU probe VSS VSS sky130_fd_pr__res_high_po w=0.35 l=118

.ends arlem_bias
