input path's third harmonic from dac windows at held inputs
* The circuit, controls and read times are those of the dump runs in model/fit_frontend.sp. x1 is
* held at zero by .ic and the input steps to its dc value at 10 ns. Each input is run with a window
* of four-slot dumps of bit 0, one of bit 1, and one with no dump. arlem.inputpath reads the records.

.include cells/arlem_frontend.spice
.include cells/arlem_gmc.spice
.param th=48.828125n tstart=200n
.param vin=0 bit=0 nodac=0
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

.ic v(x1p)=0.7 v(x1n)=0.7
.control
set num_threads=1
save x1p x1n vgp vgn

* bit 0, bit 1 and no dump, each over the 15 inputs
compose cbit values 0 1 0
compose cnodac values 0 0 1
let k = 0
while k < length(cbit)
  let b = cbit[k]
  let o = cnodac[k]
  alterparam bit = $&b
  alterparam nodac = $&o
  foreach v -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7
    alterparam vin = $v
    reset
    tran 0.1n 700n 0 0.25n
    let x1 = v(x1p)-v(x1n)
    let vgabs = abs(v(vgp)-v(vgn))
    meas tran x1pre find x1 at=5n
    meas tran x1start find x1 at=195n
    meas tran x1end find x1 at=700n
    meas tran vgpeak max vgabs from=195n to=700n
    let vgmv = 1000*vgpeak
    echo "window vin=$v bit=$&b nodac=$&o x1pre=$&x1pre x1start=$&x1start x1end=$&x1end vg_peak_mv=$&vgmv"
    destroy all
  end
  let k = k + 1
end
.endc
.end
