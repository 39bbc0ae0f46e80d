* arlem_gmc: source-degenerated gm-C second integrator with a series zero resistor
* OUTP rises when INP rises. The core and its common-mode loop are the leaf cells, joined here at the
* load gate line NCM, so that a bench can open the loop there on the drawn leaves.

.subckt arlem_gmc INP INN OUTP OUTN VCM IB VDD VSS
XCORE INP INN OUTP OUTN NCM VCM IB VDD VSS arlem_gmc_core
XCMFB OUTP OUTN NCM VCM IB VDD VSS arlem_gmc_cmfb
.ends arlem_gmc
