fit of the comparator's threshold for the real-number model
* The comparator is strobed while its input ramps slowly through zero, from sources with the gm-C's
* output approximated by 10 kOhm and 2.5 pF as in the comparator bench. Its Q reads low below the
* threshold and high above it, the loop's sense.
* A decision at a fraction of a mV rests on a differential of a few mV on nodes that swing 1.8 V, which
* the default tolerance does not resolve (design failure note on the comparator's wrong sign at small
* inputs).
.option reltol=1e-6

VDD vdd 0 {vdd}
VCM cm0 0 0.7
* input from -4 mV to +4 mV over 64 strobes, the first at ts/2
.param ts=390.625n
VRAMP ramp 0 PWL(0 -4m {64*ts} 4m)
EIP cinp cm0 ramp 0 0.5
EIN cinn cm0 ramp 0 -0.5
RIP cinp cinpr 10k
RIN cinn cinnr 10k
CIP cinpr 0 2.5p
CIN cinnr 0 2.5p
VCK ck0 0 PULSE(0 {vdd} {ts/2} 1n 1n {ts/2-1n} {ts})
RCK ck0 ck 100
XC cinpr cinnr ck q qb vdd 0 arlem_comparator

* next stage: the sequencer's input cell, a minimum inverter
XLN qn q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
save q vdd
tran 0.2n 25u 0 1n

* the bit of each strobe n, whose input is first + step (n + 0.5), read a quarter
* period after it
meas tran vhigh find v(vdd) at=100n
echo "fit_comparator vdd=$&vhigh step=125e-6 first=-4e-3"
let strobe = 0
while strobe < 64
  let tread = (strobe + 0.75)*390.625e-9
  meas tran qread find v(q) at=$&tread
  echo "fit_strobe n=$&strobe q=$&qread"
  let strobe = strobe + 1
end
.endc
.end
