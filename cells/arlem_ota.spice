* arlem_ota: fully differential two-stage miller ota, pmos input, resistive-sense cmfb
.subckt arlem_ota INP INN OUTP OUTN VCM IB VDD VSS

* bias mirror
* 2 uA from the bias sink, gm/ID 8.5 at L 2
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail 12 uA, six times the diode
XMPT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* input pair
* 6 uA each, gm/ID 15 at L 2 for 90 uS. 160 um2 each keeps flicker noise in band small and the
* 3 sigma offset near 2 mV.
* four 20/2 units a side, drawn common-centroid
XMP1A D1P INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP1B D1P INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP1C D1P INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP1D D1P INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2A D1N INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2B D1N INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2C D1N INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2D D1N INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* first-stage loads
* 6 uA at gm/ID 16 and L 4. The kit's nmos flicker noise is about six times the pmos's for the same
* area, so 33 kOhm of degeneration (0.2 V) divides the loads' noise current by four.
* two 6.4/4 units a side, interleaved
XMN3PA D1P CMG1 S3P VSS sky130_fd_pr__nfet_01v8 w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMN3PB D1P CMG1 S3P VSS sky130_fd_pr__nfet_01v8 w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMN3NA D1N CMG1 S3N VSS sky130_fd_pr__nfet_01v8 w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMN3NB D1N CMG1 S3N VSS sky130_fd_pr__nfet_01v8 w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38
* two straight segments a side, each 1.13 um shorter for the extra head and end that it adds
XR3P0 S3P R3P1 VSS sky130_fd_pr__res_high_po w=0.69 l=34.43
XR3P1 R3P1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=34.43
XR3N0 S3N R3N1 VSS sky130_fd_pr__res_high_po w=0.69 l=34.43
XR3N1 R3N1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=34.43
* the loads are diodes for common mode only, so the first-stage output sits at their vgs
* 500 kOhm each keeps the first-stage gain near 20
* drawn as 16 straight segments a side, each 1.13 um shorter for the extra head and end that it adds
XRLP0 D1P RLP1 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP1 RLP1 RLP2 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP2 RLP2 RLP3 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP3 RLP3 RLP4 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP4 RLP4 RLP5 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP5 RLP5 RLP6 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP6 RLP6 RLP7 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP7 RLP7 RLP8 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP8 RLP8 RLP9 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP9 RLP9 RLP10 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP10 RLP10 RLP11 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP11 RLP11 RLP12 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP12 RLP12 RLP13 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP13 RLP13 RLP14 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP14 RLP14 RLP15 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLP15 RLP15 CMG1 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN0 D1N RLN1 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN1 RLN1 RLN2 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN2 RLN2 RLN3 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN3 RLN3 RLN4 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN4 RLN4 RLN5 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN5 RLN5 RLN6 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN6 RLN6 RLN7 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN7 RLN7 RLN8 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN8 RLN8 RLN9 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN9 RLN9 RLN10 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN10 RLN10 RLN11 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN11 RLN11 RLN12 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN12 RLN12 RLN13 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN13 RLN13 RLN14 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN14 RLN14 RLN15 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19
XRLN15 RLN15 CMG1 VSS sky130_fd_pr__res_high_po w=0.69 l=65.19

* second stage
* 31 uA at tt and 13 uA at ss, -40 C, 1.62 V with its gate at the loads' vgs plus the degeneration
* drop, L 0.5 for a high second pole. Each dac packet asks up to 12 uA of one output at its start;
* w 1.2 gave 5.7 uA at ss_cold, where the packets cut the nmos off and the input current then set
* how long, a third harmonic of -75 dBc (design failure note on the input path at ss_cold).
XMN6P OUTP D1P VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMN6N OUTN D1N VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
* the second stage's current from the cmfb mirror, gm/ID 10 at L 1 at tt
XMP7P OUTP CMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMP7N OUTN CMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* miller compensation
* 0.8 pF sets the loop crossover with 90 uS. The left-half-plane zero at 1 / (Cc (Rz - 1/gm6)) sits
* below the crossover. 25 kOhm put it there with the 1.2 um second stage; twice its gm takes about
* 7 kOhm off 1/gm6 at ss_cold, so 17.6 kOhm (l 36) keeps the zero where it was. 25 kOhm with the
* 2.4 um stage left the loop gain above 0 dB to 99 MHz and 54 deg at ff_hot on the schematic.
XRCP D1P CZP VSS sky130_fd_pr__res_high_po w=0.69 l=36
XCCP CZP OUTP sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XRCN D1N CZN VSS sky130_fd_pr__res_high_po w=0.69 l=36
XCCN CZN OUTN sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* common-mode sense
* 1 MOhm each, 0.3 uA at full swing, small against the 31 uA stage
* drawn as 32 straight segments a side, each 1.13 um shorter for the extra head and end that it adds
XRSP0 OUTP RSP1 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP1 RSP1 RSP2 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP2 RSP2 RSP3 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP3 RSP3 RSP4 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP4 RSP4 RSP5 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP5 RSP5 RSP6 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP6 RSP6 RSP7 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP7 RSP7 RSP8 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP8 RSP8 RSP9 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP9 RSP9 RSP10 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP10 RSP10 RSP11 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP11 RSP11 RSP12 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP12 RSP12 RSP13 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP13 RSP13 RSP14 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP14 RSP14 RSP15 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP15 RSP15 RSP16 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP16 RSP16 RSP17 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP17 RSP17 RSP18 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP18 RSP18 RSP19 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP19 RSP19 RSP20 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP20 RSP20 RSP21 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP21 RSP21 RSP22 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP22 RSP22 RSP23 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP23 RSP23 RSP24 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP24 RSP24 RSP25 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP25 RSP25 RSP26 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP26 RSP26 RSP27 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP27 RSP27 RSP28 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP28 RSP28 RSP29 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP29 RSP29 RSP30 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP30 RSP30 RSP31 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSP31 RSP31 CMS VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN0 OUTN RSN1 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN1 RSN1 RSN2 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN2 RSN2 RSN3 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN3 RSN3 RSN4 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN4 RSN4 RSN5 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN5 RSN5 RSN6 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN6 RSN6 RSN7 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN7 RSN7 RSN8 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN8 RSN8 RSN9 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN9 RSN9 RSN10 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN10 RSN10 RSN11 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN11 RSN11 RSN12 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN12 RSN12 RSN13 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN13 RSN13 RSN14 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN14 RSN14 RSN15 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN15 RSN15 RSN16 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN16 RSN16 RSN17 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN17 RSN17 RSN18 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN18 RSN18 RSN19 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN19 RSN19 RSN20 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN20 RSN20 RSN21 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN21 RSN21 RSN22 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN22 RSN22 RSN23 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN23 RSN23 RSN24 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN24 RSN24 RSN25 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN25 RSN25 RSN26 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN26 RSN26 RSN27 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN27 RSN27 RSN28 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN28 RSN28 RSN29 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN29 RSN29 RSN30 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN30 RSN30 RSN31 VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
XRSN31 RSN31 CMS VSS sky130_fd_pr__res_high_po w=0.69 l=65.15
* 0.2 pF across each sense resistor, feed-forward for the cm loop. Its zero at 0.8 MHz sits below
* the cm crossover of 1.7 MHz at ss, -40 C, 1.62 V with passives low, where 0.1 pF left 39 deg.
XCSP OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCSN OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* common-mode error amplifier
* 2 uA tail, copy of the bias diode
XMPCT CTAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA each, gm/ID 16 at L 1
XMPC1 CD1 CMS CTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2 CD2 VCM CTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA diodes, gm/ID 14 at L 2
XMNC1 CD1 CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC2 CD2 CD2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* copies the sense side into the pmos diode that the second-stage loads mirror
XMNC3 CMP CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 uA, one 32nd of each second-stage load, so that the error amplifier stays near balance with
* the second stage at twice its former current; w 2 left the pair all on one side at tt and the
* outputs at 0.23 V
XMPC3 CMP CMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends arlem_ota
