in-band input noise of the first integrator with the dac held
.include cells/arlem_frontend.spice
.include cells/arlem_gmc.spice

* An estimate: .noise with every dac switch open, then the dac's kT/C term added. The ota's share
* (all that is not R1) is scaled by 1 + Vfs/Vref, because an ota error reaches the input once
* through R1 and again through the floating unit capacitors when the dac runs.
* Noiseless 10 GOhm resistors across C1 give the operating point a dc path (pole at 2.6 Hz,
* below the band). The bias is the IP's own cell, so its noise is counted.

VDD vdd 0 {vdd}
VREFP refp0 0 1.1
RREFP refp0 refp 50
VREFN refn0 0 0.3
RREFN refn0 refn 50
VCM cm0 0 0.7
RCM cm0 cm 1k
VIP ip0 0 dc 0.7 ac 1
RIP ip0 ip 100 noisy=0
VIN in0 0 0.7
RIN in0 in 100 noisy=0

XBIAS ibo ibg vdd 0 arlem_bias
XFE ip in vgp vgn x1p x1n x1p x1n refp refn cm ibo 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 arlem_frontend
RDCP vgp x1n 10g noisy=0
RDCN vgn x1p 10g noisy=0
XGMC x1p x1n x2p x2n cm ibg vdd 0 arlem_gmc
XCMP x2p x2n 0 q qb vdd 0 arlem_comparator

* replicas of R1 and Cu
XRR1 rr1 0 0 sky130_fd_pr__res_high_po w=0.69 l=530
VRR1 rr1 0 0.4
XRCU rcu 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
VRCU rcu 0 dc 0 ac 1

.options klu=0
.control
set num_threads=1
set sparse
op
let r1 = 0.4/abs(i(vrr1))
ac lin 1 1meg 1meg
let cu = abs(imag(i(vrcu)))/(2*pi*1e6)
noise v(x2p,x2n) vip dec 40 10 10k
setplot noise2
let total = inoise_total
let boltzmann = 1.380649e-23
let kt = boltzmann*(273.15 + $temp)
let band = 10e3 - 10
let r1_uvrms = 1e6*sqrt(8*kt*op1.r1*band)
let others_uvrms = sqrt(max((1e6*total)^2 - r1_uvrms^2, 0))
let ts = 390.625e-9
let vref = 0.8
let vfs = 8*ac1.cu*vref*op1.r1/ts
let ota_factor = 1 + vfs/vref
let ktc_uvrms = 1e6*sqrt(32*kt*ac1.cu*(op1.r1/ts)^2/128)
let noise_uvrms = 1e6*total
let input_uvrms = sqrt(r1_uvrms^2 + (ota_factor*others_uvrms)^2 + ktc_uvrms^2)
print noise_uvrms r1_uvrms others_uvrms ota_factor ktc_uvrms input_uvrms
.endc
.end
