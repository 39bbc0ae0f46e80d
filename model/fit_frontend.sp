fit of the first integrator, its dac and its ota for the real-number model
.include cells/arlem_gmc.spice
* One period of dac dumps with a fixed bit, open loop, from a held x1 (xstart) and a held input
* (vin), as in the injection bench, and with no dump at all (nodac). Then a current step into the
* virtual ground with the dac idle, small for gm and large for slew.

* The input steps at 10 ns, and at ss_cold x1 still trails its ramp by 0.4 mV 90 ns later, so
* x1 is read 5 ns before the first dump edge, 185 ns after the step.
.param th=48.828125n tstart=200n
.param vin=0 bit=0 nodac=0 xstart=0 istep=0 tstep0=500n
.param td1={tstart + th} td2={tstart + 3*th} td3={tstart + 5*th}
.param tl0={3*th} tl={2*th}
.param vhi={vdd*bit*(1-nodac)} vlo={vdd*(1-bit)*(1-nodac)}
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

VDD vdd 0 {vdd}
VREFP refp0 0 1.1
RREFP refp0 refp 50
VREFN refn0 0 0.3
RREFN refn0 refn 50
VCM cm0 0 0.7
RCM cm0 cm 1k
VIP ip0 0 PWL(0 0.7 10n 0.7 15n {0.7 + vin/2})
VIN in0 0 PWL(0 0.7 10n 0.7 15n {0.7 - vin/2})
RIP ip0 ip 100
RIN in0 in 100
XBIAS ibo ibg vdd 0 arlem_bias

XFE ip in vgp vgn x1p x1n x1p x1n refp refn cm ibo c0 c1 c2 c3 p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 arlem_frontend
XGMC x1p x1n x2p x2n cm ibg vdd 0 arlem_gmc
XCMP x2p x2n 0 q qb vdd 0 arlem_comparator

* current step: istep into vgp and out of vgn
ISTEP vgn vgp PWL(0 0 {tstep0} 0 {tstep0+1n} {istep})

RC0 c0s c0 100
RC1 c1s c1 100
RC2 c2s c2 100
RC3 c3s c3 100
VC0 c0s 0 PWL(0 {vdd} {tstart-th} {vdd} {tstart-th+2n} 0)
VC1 c1s 0 PWL(0 {vdd} {td1-th} {vdd} {td1-th+2n} 0)
VC2 c2s 0 PWL(0 {vdd} {td2-th} {vdd} {td2-th+2n} 0)
VC3 c3s 0 PWL(0 {vdd} {td3-th} {vdd} {td3-th+2n} 0)
RP0 p0s p0 100
RP1 p1s p1 100
RP2 p2s p2 100
RP3 p3s p3 100
VP0 p0s 0 PWL(0 0 {tstart} 0 {tstart+2n} {vhi} {tstart+tl0} {vhi} {tstart+tl0+2n} 0)
VP1 p1s 0 PWL(0 0 {td1} 0 {td1+2n} {vhi} {td1+tl} {vhi} {td1+tl+2n} 0)
VP2 p2s 0 PWL(0 0 {td2} 0 {td2+2n} {vhi} {td2+tl} {vhi} {td2+tl+2n} 0)
VP3 p3s 0 PWL(0 0 {td3} 0 {td3+2n} {vhi} {td3+tl} {vhi} {td3+tl+2n} 0)
RN0 n0s n0 100
RN1 n1s n1 100
RN2 n2s n2 100
RN3 n3s n3 100
VN0 n0s 0 PWL(0 0 {tstart} 0 {tstart+2n} {vlo} {tstart+tl0} {vlo} {tstart+tl0+2n} 0)
VN1 n1s 0 PWL(0 0 {td1} 0 {td1+2n} {vlo} {td1+tl} {vlo} {td1+tl+2n} 0)
VN2 n2s 0 PWL(0 0 {td2} 0 {td2+2n} {vlo} {td2+tl} {vlo} {td2+tl+2n} 0)
VN3 n3s 0 PWL(0 0 {td3} 0 {td3+2n} {vlo} {td3+tl} {vlo} {td3+tl+2n} 0)

.ic v(x1p)={0.7 + xstart/2} v(x1n)={0.7 - xstart/2}
.control
set num_threads=1
save x1p x1n vgp vgn

* dac dumps over one period: the state sweep at zero input, the input sweep at zero state, inputs of
* +-0.35 and +-0.7 V from x1 held at +-0.3 V, and no dump at all. The held-x1 runs alternate the bit
* along the input, so that eight runs give each x1, each input sign and each input size both bits.
* The state sweep drives x1 outward from +-0.35 V at most, so that no window leaves the +-0.6 V that
* the loop reaches. At ff_hot a packet that drives x1 further costs steeply more charge, and those
* windows would set the fit's powers of x1 for the whole range.
compose cvin   values 0 0 0 0 0 0 0 0 0 0 0 0 (-0.7) (-0.525) (-0.35) (-0.175) 0.175 0.35 0.525 0.7 (-0.7) (-0.525) (-0.35) (-0.175) 0.175 0.35 0.525 0.7 (-0.7) (-0.35) 0.35 0.7 (-0.7) (-0.35) 0.35 0.7 0 0 0 0 0
compose cbit   values 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 1 0 0 0 0 0
compose cnodac values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1
compose cx     values (-0.6) (-0.4) (-0.2) 0 0.2 0.35 0.6 0.4 0.2 0 (-0.2) (-0.35) 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 (-0.3) (-0.3) (-0.3) (-0.3) 0.3 0.3 0.3 0.3 (-0.6) (-0.3) 0 0.3 0.6
let k = 0
while k < length(cvin)
  let v = cvin[k]
  let b = cbit[k]
  let o = cnodac[k]
  let x = cx[k]
  alterparam vin = $&v
  alterparam bit = $&b
  alterparam nodac = $&o
  alterparam xstart = $&x
  alterparam istep = 0
  reset
  tran 0.1n 700n 0 0.25n
  let x1 = v(x1p)-v(x1n)
  meas tran x1start find x1 at=195n
  meas tran x1end find x1 at=700n
  echo "fit_dump vin=$&v bit=$&b nodac=$&o x1start=$&x1start x1end=$&x1end"
  destroy all
  let k = k + 1
end

* current steps into the virtual ground with the dac idle, from 500 ns, after the last charge
* switch edge
alterparam vin = 0
alterparam nodac = 1
alterparam xstart = 0
foreach amp 0.5e-6 20e-6
  alterparam istep = $amp
  reset
  tran 0.1n 710n 0 0.25n
  let x1 = v(x1p)-v(x1n)
  let vg = v(vgp)-v(vgn)
  meas tran x1b find x1 at=495n
  meas tran vgb find vg at=495n
  meas tran x1t120 find x1 at=620n
  meas tran x1t200 find x1 at=700n
  meas tran vgt200 find vg at=700n
  echo "fit_step istep=$amp x1b=$&x1b vgb=$&vgb x1t120=$&x1t120 x1t200=$&x1t200 vgt200=$&vgt200"
  destroy all
end
.endc
.end
