modulator on transistors with a -6 dBFS sine
* The sine's peak is half of this corner's full scale 8 Cu Vref R1 / Ts, from replicas of R1 and Cu
* that are tracked over the first microsecond and then held. The tone is coherent and bin-centred,
* with a whole number (cycles) of sine periods in the window of periods bits. Data are kept from the
* middle of the first window period on, and arlem.sine reads one bit of DOUT per period and the
* peaks of x1, x2 and the virtual ground, and from sine.raw checks DOUT against the dac's charge in
* x1 and against BIT.

.include cells/arlem_frontend.spice
.include cells/arlem_gmc.spice
.include cells/arlem.spice
.include benches/sequencer_cosim.inc
.param ts=390.625n tslot={ts/4} edge=2n trst=1u
.param settle=256 periods=8192 cycles=9
.param fin={cycles/(periods*ts)}
.param tfirst={(settle+0.5)*ts} tstop={(settle+periods-0.1)*ts}
.param tearly={100*ts}
.csparam ts={ts} settle={settle} periods={periods} cycles={cycles} tfirst={tfirst} tstop={tstop}
.csparam tearly={tearly}

VDD vdd 0 {vdd}

* references, through their source impedance
VREFP refp0 0 1.1
RREFP refp0 refp 50
VREFN refn0 0 0.3
RREFN refn0 refn 50
VCM cm0 0 0.7
RCM cm0 cm 1k

* full scale from the replicas
XRR1 rr1 0 0 sky130_fd_pr__res_high_po w=0.69 l=530
VRR1 rr1 0 0.4
XRCU rcu 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
VRCU rcu 0 PWL(0 0 1u 1)
BFULL full_track 0 V = 8*(abs(i(vrcu))/1e6)*0.8*(0.4/abs(i(vrr1)))/{ts}
SHOLD full_track full hold 0 hold_switch
VHOLD hold 0 PWL(0 1 0.8u 1 0.81u 0)
CHOLD full 0 1n
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* input, through its source impedance
BIP ip0 0 V = 0.7 + 0.25*v(full)*sin(2*pi*{fin}*time)
RIP ip0 ip 100
BIN in0 0 V = 0.7 - 0.25*v(full)*sin(2*pi*{fin}*time)
RIN in0 in 100

* clocks: CLK_FS rises with the CLK_SLOT edge that starts slot 0
* CLK_FS is the same trapezoid as a pulse source, written out so that it sets no breakpoints.
* Every corner of it is a corner of CLK_SLOT, and two sources that compute one corner round it
* apart by more than this ngspice's breakpoint tolerance after 488 us, which stops the run.
VSLOT slot0 0 PULSE(0 {vdd} 0 {edge} {edge} {tslot/2-edge} {tslot})
RSLOT slot0 clkslot 100
BFS fs0 0 V = {vdd}*max(0, min(1, min((time - {ts}*floor(time/{ts}))/{edge},
+ ({ts}/2 + {edge} - (time - {ts}*floor(time/{ts})))/{edge})))
RFS fs0 clkfs 100
VRST rst0 0 PWL(0 0 {trst} 0 {trst+edge} {vdd})
RRST rst0 rst_n 100
VSINGLE single 0 0

XA ip in refp refn cm clkfs clkslot clk_fs_r clk_slot_r strobe c0 c1 c2 c3 p0 p1 p2 p3 n0 n1 n2 n3 bit vdd 0 arlem
XSEQ clk_slot_r clk_fs_r bit rst_n single strobe c0 c1 c2 c3 p0 p1 p2 p3 n0 n1 n2 n3 unknown dout vdd 0 arlem_sequencer_cosim

.ic v(xa.x1p)=0.7 v(xa.x1n)=0.7
.option klu
* At the default tolerance the step control decides the comparator within some mV of zero and can
* flip Q long after the strobe (design failure note on the comparator's output flipping after the
* sequencer's sample), so the record runs at 3e-5, about 2.4 times the default's cost.
.option reltol=3e-5
.control
set num_threads=1
* With any XSPICE device ngspice lowers trtol from 7 to 1 for the whole circuit, and the
* step then stays at tens of ps for 10 ns after every slot edge. At 3 the modulator's figures
* hold at every corner in a third less time; at 7 the gain error at ss_cold moves 0.09 points.
set xtrtol=3
save bit dout strobe vdd unknown full ip in xa.x1p xa.x1n xa.x2p xa.x2n xa.vgp xa.vgn
* The time step of tran is one period, so linearize gives the bit mid-period in every period.
* The step limit stays at 2 ns as in the modulator bench. The run pauses once after 100 periods
* to print its CPU time, from which the whole record's cost is projected.
stop when time > $&tearly
tran $&ts $&tstop $&tfirst 2n
echo "sine_early periods=100"
rusage trantime
delete all
resume
echo "sine_done"
rusage trantime

* peaks over the window
let x1 = v(xa.x1p) - v(xa.x1n)
let x2 = v(xa.x2p) - v(xa.x2n)
let vg = v(xa.vgp) - v(xa.vgn)
let vinput = v(ip) - v(in)
write sine.raw v(bit) v(dout) v(strobe) x1 x2 vg vinput
meas tran x1_max max x1
meas tran x1_min min x1
meas tran x2_max max x2
meas tran x2_min min x2
meas tran vg_max max vg
meas tran vg_min min vg
meas tran vin_max max vinput
meas tran vin_min min vinput
meas tran supply avg v(vdd)
meas tran unknown_peak max v(unknown)
let held = v(full)
let full_start = held[0]
let full_end = held[length(held) - 1]
let unknown = unknown_peak gt supply/2
echo "sine_window periods=$&periods settle=$&settle cycles=$&cycles fullscale=$&full_start fullscale_end=$&full_end vdd=$&supply vin_max=$&vin_max vin_min=$&vin_min x1_max=$&x1_max x1_min=$&x1_min x2_max=$&x2_max x2_min=$&x2_min vg_max=$&vg_max vg_min=$&vg_min unknown=$&unknown"

* one bit of DOUT per period
linearize v(dout)
let bits = v(dout)
let count = length(bits)
echo "sine_count n=$&count"
let n = 0
while n < count
  let b = bits[n]
  echo "sine_bit n=$&n v=$&b"
  let n = n + 1
end
.endc
.end
