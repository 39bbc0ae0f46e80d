fit of the gm-C second integrator for the real-number model
.include cells/arlem_gmc.spice
* The gm-C is driven from ideal x1 levels that alternate in sign, so its output stays near the
* middle while the jump across each step (the zero) and the ramp after it (the integration) are
* read.

.param tseg=200n
VDD vdd 0 {vdd}
VCM cm0 0 0.7
RCM cm0 cm 1k
XBIAS ibo ibg vdd 0 arlem_bias
* the ota's bias output, loaded by a diode as the ota's mirror would
XLOAD ibo ibo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* x1 levels 0.05, 0.2 and 0.4 V, each held for one segment and then its negative, then 0.4 V held
* for 5 us, which takes the output to the end of its swing
.param t1={tseg} t2={2*tseg} t3={3*tseg} t4={4*tseg} t5={5*tseg} t6={6*tseg} t7={7*tseg}
BX1 x1 0 V = pwl(time, 0, 0, {t1-1n}, 0, {t1}, 0.05, {t2-1n}, 0.05, {t2}, -0.05, {t3-1n}, -0.05,
+ {t3}, 0.2, {t4-1n}, 0.2, {t4}, -0.2, {t5-1n}, -0.2, {t5}, 0.4, {t6-1n}, 0.4, {t6}, -0.4, {t7-1n}, -0.4, {t7}, 0,
+ {t7+100n}, 0, {t7+101n}, 0.4, {t7+6u}, 0.4)
EXP x1p cm0 x1 0 0.5
EXN x1n cm0 x1 0 -0.5
XGMC x1p x1n x2p x2n cm ibg vdd 0 arlem_gmc
VCKG ckg 0 0
XCMPG x2p x2n ckg qg qbg vdd 0 arlem_comparator

.control
set num_threads=1
save x1 x2p x2n
tran 0.2n 6.5u 0 2n
let y = v(x2p)-v(x2n)
let k = 1
foreach level 0.05 -0.05 0.2 -0.2 0.4 -0.4
  let tedge = k*200n
  let tbefore = tedge - 2n
  let t10 = tedge + 10n
  let t100 = tedge + 100n
  let t190 = tedge + 190n
  meas tran ybefore find y at=$&tbefore
  meas tran y10 find y at=$&t10
  meas tran y100 find y at=$&t100
  meas tran y190 find y at=$&t190
  echo "fit_gmc x1=$level ybefore=$&ybefore y10=$&y10 y100=$&y100 y190=$&y190"
  let k = k + 1
end
meas tran yearly find y at=5.4u
meas tran yhigh find y at=6.4u
echo "fit_gmc_swing early=$&yearly high=$&yhigh"
.endc
.end
