* arlem_frontend: active-rc first integrator with the four-slot dac on its virtual grounds
.subckt arlem_frontend INP INN VGP VGN OUTP OUTN X1P X1N VREFP VREFN VCM IB CHARGE0 CHARGE1 CHARGE2 CHARGE3 DUMPP0 DUMPP1 DUMPP2 DUMPP3 DUMPN0 DUMPN1 DUMPN2 DUMPN3 VDD VSS

* input resistors
* 250 kOhm, full scale 8 Cu Vref R1 / Ts = 1.02 V differential
* drawn as eight interleaved straight segments a side. Each segment adds one head (about 0.89 um
* of body) and 0.247 um of end length, so 65.26 um per segment keeps the 530 um resistance.
XR1P0 INP R1P1 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1P1 R1P1 R1P2 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1P2 R1P2 R1P3 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1P3 R1P3 R1P4 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1P4 R1P4 R1P5 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1P5 R1P5 R1P6 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1P6 R1P6 R1P7 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1P7 R1P7 VGP VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1N0 INN R1N1 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1N1 R1N1 R1N2 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1N2 R1N2 R1N3 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1N3 R1N3 R1N4 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1N4 R1N4 R1N5 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1N5 R1N5 R1N6 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1N6 R1N6 R1N7 VSS sky130_fd_pr__res_high_po w=0.69 l=65.26
XR1N7 R1N7 VGN VSS sky130_fd_pr__res_high_po w=0.69 l=65.26

* integrating capacitors
* 6 pF, x1 stays inside +-0.3 V per side of VCM at -6 dBFS
* four 27.2 um units a side, the same area and perimeter capacitance as one 54.6 um plate
XC1P0 VGP X1N sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XC1P1 VGP X1N sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XC1P2 VGP X1N sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XC1P3 VGP X1N sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XC1N0 VGN X1P sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XC1N1 VGN X1P sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XC1N2 VGN X1P sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XC1N3 VGN X1P sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* the ota outputs and the C1 plates are separate pins, joined by the level above, so that the
* loop gain can be measured on the drawn cell
XOTA VGP VGN OUTP OUTN VCM IB VDD VSS arlem_ota
XDAC VGP VGN VREFP VREFN CHARGE0 CHARGE1 CHARGE2 CHARGE3 DUMPP0 DUMPP1 DUMPP2 DUMPP3 DUMPN0 DUMPN1 DUMPN2 DUMPN3 VDD VSS arlem_dac
.ends arlem_frontend
