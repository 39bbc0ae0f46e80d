ota loop gain in the first integrator
.include cells/arlem_frontend.spice
.include cells/arlem_gmc.spice

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2), so the ota's output
* impedance against the C1 path does not bias the result.

VDD vdd 0 {vdd}
VREFP refp0 0 1.1
RREFP refp0 refp 50
VREFN refn0 0 0.3
RREFN refn0 refn 50
VCM cm0 0 dc 0.7 ac 0
RCM cm0 cm 1k
VCMG cmg0 0 0.7
RCMG cmg0 cmg 1k
VIP ip0 0 0.7
RIP ip0 ip 100
VIN in0 0 0.7
RIN in0 in 100

* the IP's own bias, both outputs in use as in the modulator
XBIAS ibo ibg vdd 0 arlem_bias

* frontend with the dac held, loop opened between the ota outputs and the C1 plates
XFE ip in vgp vgn oap oan x1p x1n refp refn cm ibo 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 arlem_frontend

* dc feedback for the operating point only. Without it the loop is open at dc, so an offset
* under mismatch drove the ota into its rail; 1 MH is 6 GOhm at 1 kHz, far above R1.
LDCP vgp x1n 1meg
LDCN vgn x1p 1meg

* next stage, with its own common-mode reference so that the cm injection reaches the ota alone
XGMC x1p x1n x2p x2n cmg ibg vdd 0 arlem_gmc
XCMP x2p x2n 0 q qb vdd 0 arlem_comparator

* loop break
VTP oap x1p dc 0 ac {dmv}
VTN oan x1n dc 0 ac {-dmv}
ITP 0 x1p dc 0 ac 0
ITN 0 x1n dc 0 ac 0
.param dmv=1

.ic v(x1p)=0.7 v(x1n)=0.7
.control
set num_threads=1
save oap oan x1p x1n cm xfe.xota.cms vtp#branch vtn#branch

* differential, voltage then current
ac dec 40 1k 1g
let tv = -(v(oap)-v(oan))/(v(x1p)-v(x1n))
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=-1
ac dec 40 1k 1g
let iy = i(vtp)-i(vtn)
let ti = -iy/(iy + 2)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac unity_gain_hz when tmag=1 fall=1
meas ac phase_at_unity find tph when tmag=1 fall=1
* cph unwraps freely, so the phase is brought into (-360, 0] before the margin is taken
let phase_wrapped = phase_at_unity - 360*ceil(phase_at_unity/360)
let phase_margin_deg = 180 + phase_wrapped
let unity_gain_mhz = unity_gain_hz/1e6
print unity_gain_mhz phase_margin_deg
meas ac dc_loop_db find vdb(t) at=1k
* loop gain curve for the datasheet, written into the run folder
let loop_gain_db = db(t)
wrdata ota_loop_gain.txt loop_gain_db tph

* common mode
* The cmfb loop closes inside the ota, so it is opened at its reference instead: VCM reaches only
* the error amplifier, the sense node follows the output common mode, and T = G / (1 - G) with
* G = v(cms) / v(VCM).
alter itp acmag=0
alter itn acmag=0
alter vcm acmag=1
ac dec 40 1k 1g
let g = v(xfe.xota.cms)/v(cm)
let tc = g/(1 - g)
let tcmag = abs(tc)
let tcph = 180/pi*cph(tc)
meas ac cm_unity_hz when tcmag=1 fall=1
meas ac cm_phase_at_unity find tcph when tcmag=1 fall=1
meas ac cm_dc_loop_db find vdb(tc) at=1k
* T = G / (1 - G) turns by 180 deg where G passes 1 below the crossing, as it does when the
* closed cm loop peaks, so this phase needs the same wrap
let cm_phase_wrapped = cm_phase_at_unity - 360*ceil(cm_phase_at_unity/360)
let cm_phase_margin_deg = 180 + cm_phase_wrapped
print cm_phase_margin_deg
.endc
.end
