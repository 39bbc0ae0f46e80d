* arlem_gmc_cmfb: common-mode loop of the gm-C stage, sense pairs against VCM driving NCM
.subckt arlem_gmc_cmfb OUTP OUTN NCM VCM IB VDD VSS

* tails
* one pmos unit each, 0.5 uA
XMTPO SPO IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTPR SPR IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTNO SNO IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTNR SNR IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense pairs against VCM
* gm/ID 16, 50 nA/um, 0.5 uA
XMSPO DUMP OUTP SPO SPO sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/ID 16, 50 nA/um, 0.5 uA
XMSPR NCM VCM SPR SPR sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1.25 MOhm, holds the loop transconductance times Rz near 0.5
XRCMP SPO SPR VSS sky130_fd_pr__res_high_po w=0.35 l=1255
* gm/ID 16, 50 nA/um, 0.5 uA
XMSNO DUMP OUTN SNO SNO sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/ID 16, 50 nA/um, 0.5 uA
XMSNR NCM VCM SNR SNR sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1.25 MOhm, as XRCMP
XRCMN SNO SNR VSS sky130_fd_pr__res_high_po w=0.35 l=1255

* load gate diode, cascoded like the loads
* 1 uA at the current density of the load cascodes
XMCASR NCM VCM CASR VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* two nmos units, 1 uA
XMDA CASR NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB CASR NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump branch, a copy of the diode branch so that both sense drains sit at the same voltage
* 1 uA at the current density of the load cascodes
XMCASD DUMP VCM CASD VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* two nmos units, 1 uA
XMDDA CASD DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDDB CASD DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends arlem_gmc_cmfb
