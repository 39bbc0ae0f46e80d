arlem_bias start-up from supply ramps of 100 us and 1 ms, and of 1 us as from a load switch

* supplies, 10 ohm each
VRAMPF rampf 0 PWL(0 0 10u 0 110u {vdd})
RRAMPF rampf vf 10
VRAMPS ramps 0 PWL(0 0 10u 0 1010u {vdd})
RRAMPS ramps vs 10
VRAMPQ rampq 0 PWL(0 0 10u 0 11u {vdd})
RRAMPQ rampq vq 10

* 100 us ramp
VPINF vf vddf 0
XF otaf gmcf vddf 0 arlem_bias
VOTAF loadotaf otaf 0
VGMCF loadgmcf gmcf 0
XLOADOTAF loadotaf loadotaf vf vf sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADGMCFA loadgmcf loadgmcf vf vf sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADGMCFB loadgmcf loadgmcf vf vf sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1 ms ramp
VPINS vs vdds 0
XS otas gmcs vdds 0 arlem_bias
VOTAS loadotas otas 0
VGMCS loadgmcs gmcs 0
XLOADOTAS loadotas loadotas vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADGMCSA loadgmcs loadgmcs vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADGMCSB loadgmcs loadgmcs vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1 us ramp
VPINQ vq vddq 0
XQ otaq gmcq vddq 0 arlem_bias
VOTAQ loadotaq otaq 0
VGMCQ loadgmcq gmcq 0
XLOADOTAQ loadotaq loadotaq vq vq sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADGMCQA loadgmcq loadgmcq vq vq sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADGMCQB loadgmcq loadgmcq vq vq sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica of XR and XRSU, and the corner's temperature
IREPLICA 0 replica 1u
XREPLICA replica 0 0 sky130_fd_pr__res_high_po w=0.35 l=118
BTEMP celsius 0 V=temper

.control
set num_threads=1
save i(votaf) i(votas) i(votaq) i(vgmcf) i(vgmcs) i(vgmcq) i(vpinf) i(vpins) i(vpinq) vf vs vq
+ xf.degen xs.degen xq.degen xf.probe xs.probe xq.probe replica celsius
tran 20n 1.21m 0 50n
linearize

* designed output current
* n 2.21 is 1/(UT gm/ID) of the core pair, pfet_01v8_lvt at L 2, between its 6 and 49 nA/um in the tt table.
let last = length(time) - 1
let resistance = v(replica)[last] / 1u
let thermal = 8.617333e-5 * (v(celsius)[last] + 273.15)
let expected = 2.21 * thermal * ln(8) / resistance * 2
let earlier = last - 5000

let ota1 = i(votaf)
let ota2 = i(votas)
let ota3 = i(votaq)
let core1 = (v(vf) - v(xf.degen)) / resistance
let core2 = (v(vs) - v(xs.degen)) / resistance
let core3 = (v(vq) - v(xq.degen)) / resistance
let startup1 = v(xf.probe) / resistance
let startup2 = v(xs.probe) / resistance
let startup3 = v(xq.probe) / resistance
let supply1 = i(vpinf) + i(votaf) + i(vgmcf)
let supply2 = i(vpins) + i(votas) + i(vgmcs)
let supply3 = i(vpinq) + i(votaq) + i(vgmcq)
let ends = vector(3)
let ends[0] = 110u
let ends[1] = 1010u
let ends[2] = 11u

foreach k 1 2 3
  let ramp_end = ends[$k - 1]
  let ota = ota$k
  let core = core$k
  let startup = startup$k
  let supply = supply$k

  * checks on the settled state
  let final = ota[last]
  let drift_pct = 100 * (final - ota[earlier]) / final
  let error_pct = 100 * (final / expected - 1)
  let startup_share_pct = 100 * startup[last] / core[last]

  * last sample outside 5 % after the ramp
  let outside = abs(ota - final) gt 0.05 * abs(final)
  let late = vecmax(outside * (time ge ramp_end) * time) + 20n - ramp_end
  let delay = 1e6 * abs(late) * (late gt 20n)
  let above = ota gt 0.5 * final
  let half_us = 1e6 * (vecmin(above * time + (1 - above)) - 10u)

  let ramp_us = 1e6 * (ramp_end - 10u)
  let final_ua = 1e6 * final
  let expected_ua = 1e6 * expected
  let core_ua = 1e6 * core[last]
  let supply_ua = 1e6 * supply[last]
  echo "ramp_us = $&ramp_us"
  echo "half_us = $&half_us"
  echo "final_ua = $&final_ua"
  echo "expected_ua = $&expected_ua"
  echo "error_pct = $&error_pct"
  echo "core_ua = $&core_ua"
  echo "startup_share_pct = $&startup_share_pct"
  echo "drift_pct = $&drift_pct"
  echo "supply_ua = $&supply_ua"
  let valid = (abs(error_pct) lt 25) * (abs(startup_share_pct) lt 1) * (abs(drift_pct) lt 0.5)
  if valid
    if $k = 3
      echo "fast_delay_us = $&delay"
    else
      echo "delay_us = $&delay"
    end
  else
    echo "check failed: final current, release or drift out of bounds, so no delay is printed"
  end
end
.endc
.end
