comparator: decisions on an input staircase, offset, hysteresis and decision time
* The comparator is driven through the gm-C stage's output impedance, approximated by 10 kOhm and
* 2.5 pF on each side around the 0.7 V common mode (as in model/fit_comparator.sp), strobed as the
* sequencer strobes it (2.56 MHz, high for two slots, 150 ps edges of its output bridge), and Q is
* loaded by the sequencer's input cell, a minimum inverter, and the core's 10 fF wire on BIT.
*
* The differential input holds each level for four strobes, rising from -300 mV to +300 mV and
* falling back: -300 -50 -10 -4 -1 -0.25 +0.25 +1 +4 +10 +50 +300, then +50 down to -300 mV.
* Five single strobes at -1, +1, -1, +1, -1 mV follow, each of which flips Q, for the decision time.
* A level changes 5 ns after the falling strobe edge, 185 ns (seven time constants) before the next
* strobe. Q is read 30 ns (the decision budget) after every strobe's 50 % crossing, before the
* sequencer samples BIT at 48.8 ns.
*
* Printed:
*   strobes_read     strobes whose Q was read, 97 in a whole run
*   wrong_decisions  strobes of levels of 1 mV and more whose Q disagrees with the sign of the input
*                    (Q high for INP > INN), plus any strobe not read
*   offset_mv        midpoint of the upward and downward switching points
*   hysteresis_mv    upward switching point less the downward one
*                    The upward switching point is the midpoint between the last level of the rising
*                    sweep at which all four strobes read low and the first level after it at which
*                    all four read high, the downward one likewise on the falling sweep. The
*                    staircase bounds them: with a switch between -0.25 and +0.25 mV both ways,
*                    offset and hysteresis read 0, each known to +-0.25 mV.
*   delay_ns         decision time at 1 mV, strobe 50 % to Q 50 %, the larger of a rising and a
*                    falling Q (strobes 95 and 96), 1000 ns when Q does not flip at either
*   supply_na        the comparator's average supply current over the staircase, load apart
*
* The decision of a strobe at 1 mV rests on a differential of a few mV on nodes that swing 1.8 V,
* which the default tolerance (reltol 1e-3) does not resolve: with it the transient's steps flip
* decisions up to 10 mV (design failure note on the comparator's wrong sign at small inputs).

.option reltol=1e-6

.param ts=390.625n edge=150p
* the level before strobe k is set 5 ns after strobe k-1 falls
.func tc(k) {k*ts + 5n}

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* differential input in volts on node vd, split about the common mode
VIN vd 0 PWL(0 -300m
+ {tc(4)} -300m {tc(4)+2n} -50m {tc(8)} -50m {tc(8)+2n} -10m {tc(12)} -10m {tc(12)+2n} -4m
+ {tc(16)} -4m {tc(16)+2n} -1m {tc(20)} -1m {tc(20)+2n} -0.25m {tc(24)} -0.25m {tc(24)+2n} 0.25m
+ {tc(28)} 0.25m {tc(28)+2n} 1m {tc(32)} 1m {tc(32)+2n} 4m {tc(36)} 4m {tc(36)+2n} 10m
+ {tc(40)} 10m {tc(40)+2n} 50m {tc(44)} 50m {tc(44)+2n} 300m
+ {tc(48)} 300m {tc(48)+2n} 50m {tc(52)} 50m {tc(52)+2n} 10m {tc(56)} 10m {tc(56)+2n} 4m
+ {tc(60)} 4m {tc(60)+2n} 1m {tc(64)} 1m {tc(64)+2n} 0.25m {tc(68)} 0.25m {tc(68)+2n} -0.25m
+ {tc(72)} -0.25m {tc(72)+2n} -1m {tc(76)} -1m {tc(76)+2n} -4m {tc(80)} -4m {tc(80)+2n} -10m
+ {tc(84)} -10m {tc(84)+2n} -50m {tc(88)} -50m {tc(88)+2n} -300m
+ {tc(92)} -300m {tc(92)+2n} -1m {tc(93)} -1m {tc(93)+2n} 1m {tc(94)} 1m {tc(94)+2n} -1m
+ {tc(95)} -1m {tc(95)+2n} 1m {tc(96)} 1m {tc(96)+2n} -1m)
VCM cm 0 0.7
EIP inp0 cm vd 0 0.5
EIN inn0 cm vd 0 -0.5
RIP inp0 inp 10k
RIN inn0 inn 10k
CIP inp 0 2.5p
CIN inn 0 2.5p

* strobe: 50 % crossings at ts/2 + k ts rising and ts + k ts falling
VCK ck 0 PULSE(0 {vdd} {ts/2-edge/2} {edge} {edge} {ts/2-edge} {ts})
XC inp inn ck q qb vdd 0 arlem_comparator

* next stage: the sequencer's input cell, a minimum inverter on its own supply, and the wire
XLN qn q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP qn q vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWQ q 0 10f

.control
set num_threads=1
save q ck vd vdd vdd#branch
tran 0.1n 37.9u 0 0.5n

let ts = 390.625e-9
let nstrobe = 97
let nlevel = 23
meas tran vhigh find v(vdd) at=10n
let half = vhigh/2
let high = vector(nstrobe)
let vin = vector(nstrobe)
let strobes_read = 0
let wrong = 0
let k = 0
while k lt nstrobe
  let tread = ts/2 + k*ts + 30e-9
  let qr = -1
  let vr = -1
  meas tran qr find v(q) at=$&tread
  meas tran vr find v(vd) at=$&tread
  if qr gt -0.5
    let strobes_read = strobes_read + 1
  else
    let wrong = wrong + 1
  end
  let high[k] = qr gt half
  let vin[k] = vr
  if abs(vr) gt 0.9e-3
    if high[k] ne (vr gt 0)
      let wrong = wrong + 1
    end
  end
  let vin_mv = vr*1e3
  let qhigh = high[k]
  echo "comparator_strobe n=$&k vin_mv=$&vin_mv q=$&qhigh"
  let k = k + 1
end

* switching points: levels 0 to 11 rise, 11 to 22 fall
let nhigh = vector(nlevel)
let level = vector(nlevel)
let n = 0
while n lt nlevel
  let nhigh[n] = high[4*n] + high[4*n+1] + high[4*n+2] + high[4*n+3]
  let level[n] = vin[4*n]
  let n = n + 1
end
let found = 0
let lastlow = -1
let firsthigh = -1
let n = 0
while n lt 12
  if nhigh[n] eq 0
    let lastlow = n
  end
  let n = n + 1
end
let up = 1
if lastlow ge 0
  let n = 11
  while n gt lastlow
    if nhigh[n] eq 4
      let firsthigh = n
    end
    let n = n - 1
  end
  if firsthigh gt lastlow
    let up = (level[lastlow] + level[firsthigh])/2
    let found = found + 1
  end
end
let lasthigh = -1
let n = 11
while n lt nlevel
  if nhigh[n] eq 4
    let lasthigh = n
  end
  let n = n + 1
end
let down = -1
let firstlow = -1
if lasthigh ge 0
  let n = nlevel - 1
  while n gt lasthigh
    if nhigh[n] eq 0
      let firstlow = n
    end
    let n = n - 1
  end
  if firstlow gt lasthigh
    let down = (level[lasthigh] + level[firstlow])/2
    let found = found + 1
  end
end
* a sweep without a clean switch leaves its point at +-1 V, far outside any limit
let offset_mv = 1e3*(up + down)/2
let hysteresis_mv = 1e3*(up - down)

* decision time at 1 mV: Q rises at strobe 95 (+1 mV) and falls at strobe 96 (-1 mV); each crossing
* is measured only when Q was read on the other side before the strobe and after it, so a strobe
* decided the wrong way gives 1000 ns instead of a failed measure
let trise = -1
let tfall = -1
let qrise = -1
let qfall = -1
let t95 = ts/2 + 95*ts - 5e-9
let t95e = ts/2 + 95*ts + 150e-9
let t96 = ts/2 + 96*ts - 5e-9
let t96e = ts/2 + 96*ts + 150e-9
meas tran q95b find v(q) at=$&t95
meas tran q95e find v(q) at=$&t95e
meas tran q96b find v(q) at=$&t96
meas tran q96e find v(q) at=$&t96e
let flips = 0
if q95b lt half
  if q95e gt half
    meas tran trise when v(ck)=$&half rise=1 from=$&t95 to=$&t95e
    meas tran qrise when v(q)=$&half rise=1 from=$&t95 to=$&t95e
    let flips = flips + 1
  end
end
if q96b gt half
  if q96e lt half
    meas tran tfall when v(ck)=$&half rise=1 from=$&t96 to=$&t96e
    meas tran qfall when v(q)=$&half fall=1 from=$&t96 to=$&t96e
    let flips = flips + 1
  end
end
let meas_failed = (trise lt 0) + (tfall lt 0) + (qrise lt 0) + (qfall lt 0) + (strobes_read lt nstrobe)
let rising_ns = 1e9*(qrise - trise)
let falling_ns = 1e9*(qfall - tfall)
if meas_failed gt 0
  let rising_ns = 1e3
  let falling_ns = 1e3
end
let delay_ns = max(rising_ns, falling_ns)

* supply current of the comparator over the staircase, 92 strobes from the first
let ifrom = ts/2
let ito = ts/2 + 92*ts
meas tran ivdd avg i(vdd) from=$&ifrom to=$&ito
let supply_na = -1e9*ivdd

let wrong_decisions = wrong
echo "strobes_read = $&strobes_read"
echo "switching_points = $&found"
echo "meas_failed = $&meas_failed"
echo "delay_flips = $&flips"
echo "wrong_decisions = $&wrong_decisions"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "rising_ns = $&rising_ns"
echo "falling_ns = $&falling_ns"
echo "delay_ns = $&delay_ns"
echo "supply_na = $&supply_na"
.endc
.end
