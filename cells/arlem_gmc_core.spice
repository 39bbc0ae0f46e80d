* arlem_gmc_core: degenerated pmos pair, cascoded loads, C2 with its zero resistors
* NCM is the load gate line, driven by arlem_gmc_cmfb.
.subckt arlem_gmc_core INP INN OUTP OUTN NCM VCM IB VDD VSS

* bias diode
* two pmos units of W/L 4/2 (0.5 uA each), gm/ID 13, 125 nA/um, low enough that the tails keep
* 0.1 V of VSD at ss_cold with an input at 0.9 V
XMREFA IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREFB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tails
* three pmos units each, 1.5 uA, about twice the peak signal current of 0.8 uA
XMTPA SP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTPB SP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTPC SP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTNA SN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTNB SN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTNC SN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* The wells sit on VDD. Body effect then raises VSG with the supply, which keeps the pair in
* saturation at an output of 0.9 V at ff_hot and costs little headroom at ss_cold.
* gm/ID 16, 37 nA/um, 1.5 uA, L 2 for gm/gds 130
XMINP OUTN INP SP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gm/ID 16, 37 nA/um, 1.5 uA, L 2 for gm/gds 130
XMINN OUTP INN SN VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 361 kOhm, with 2/gm of the pair near 140 kOhm sets gm2 to 2 uS
XRDEG SP SN VSS sky130_fd_pr__res_high_po w=0.35 l=362

* cascoded loads
* gm/ID 24, 0.1 uA/um, 1.5 uA, VGS 0.47 V below VCM leaves 0.23 V on the load
XMCASP OUTP VCM CASP VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* gm/ID 24, 0.1 uA/um, 1.5 uA, VGS 0.47 V below VCM leaves 0.23 V on the load
XMCASN OUTN VCM CASN VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* three nmos units each (0.5 uA, gm/ID 18, gm/gds 198), 1.5 times the common-mode diode
XMLPA CASP NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPB CASP NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPC CASP NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLNA CASN NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLNB CASN NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLNC CASN NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrating capacitors with zero resistors
* 2.50 pF
XC2P OUTP ZP sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
* 250 kOhm, Rz C2 = 625 ns
XRZP ZP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250
* 2.50 pF
XC2N OUTN ZN sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
* 250 kOhm, Rz C2 = 625 ns
XRZN ZN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250

* estimated wire loads
CWOUTP OUTP VSS 5f
CWOUTN OUTN VSS 5f
.ends arlem_gmc_core
