injection linearity of the first integrator with its dac
* One period of dac dumps with a fixed bit, open loop, from x1 = 0 held by .ic. The input steps to
* its dc value at 10 ns and stays, so the window also integrates the input linearly. The charge of
* the window is read as the change of x1 and judged against a line by arlem.injection.

.include cells/arlem_frontend.spice
.include cells/arlem_gmc.spice
.param th=48.828125n tstart=100n tw0=60n tw1=600n
.param vin=0 bit=0 single=0
.param td1={tstart + (1-single)*th} td2={tstart + (1-single)*3*th} td3={tstart + (1-single)*5*th}
.param tl0={3*th} tl={(2+single)*th}
.param vhi={vdd*bit} vlo={vdd*(1-bit)}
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

* controls: each unit charges until one half-slot before its dump, then dumps for two half-slots,
* unit 0 (and in SINGLE mode every unit) for three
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
save x1p x1n vgp vgn xfe.xdac.a0 xfe.xdac.b0 xfe.xdac.a3 xfe.xdac.b3
set th = 48.828125e-9

* four slots then one, both bits, -0.6 V to +0.6 V, and the null point again at the end with
* a smaller step limit, which shows the numerical floor
foreach single 0 1
  foreach bit 0 1
    foreach v -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6
      alterparam single = $single
      alterparam bit = $bit
      alterparam vin = $v
      reset
      tran 0.1n 600n 0 0.25n
      let x1 = v(x1p)-v(x1n)
      let vg = v(vgp)-v(vgn)
      let cu0 = v(xfe.xdac.a0)-v(xfe.xdac.b0)-(1-2*$bit)*vg
      let cu3 = v(xfe.xdac.a3)-v(xfe.xdac.b3)-(1-2*$bit)*vg
      meas tran x1start find x1 at=60n
      meas tran x1end find x1 at=600n
      let vgabs = abs(vg)
      meas tran vgpeak max vgabs from=90n to=600n
      meas tran cu0start find cu0 at=99n
      meas tran cu0end find cu0 at=244.5n
      let t3 = 100e-9 + (1 - $single)*5*$th
      let t3a = t3 - 1e-9
      let t3b = t3 + (2 + $single)*$th - 1e-9
      meas tran cu3start find cu3 at=$&t3a
      meas tran cu3end find cu3 at=$&t3b
      let dx1 = x1end - x1start
      let residue = 100*max(abs(cu0end/cu0start), abs(cu3end/cu3start))
      let vgmv = 1000*vgpeak
      echo "injection single=$single bit=$bit vin=$v dx1=$&dx1 residue_pct=$&residue vg_peak_mv=$&vgmv"
      destroy all
    end
  end
end
alterparam single = 0
alterparam bit = 0
alterparam vin = 0
reset
tran 0.1n 600n 0 0.2n
let x1 = v(x1p)-v(x1n)
meas tran x1start find x1 at=60n
meas tran x1end find x1 at=600n
let dx1 = x1end - x1start
echo "injection_repeat single=0 bit=0 vin=0 dx1=$&dx1"
.endc
.end
