modulator on transistors at a differential dc input, +0.4 V unless vin_dc is given
* The mean of 256 bits of DOUT, sampled mid-period after 16 periods of settling, is judged by
* arlem.modulator against Vin Ts / (8 Cu Vref R1) from replicas of R1, Cu and C1 in this deck.
* Each period also gives x1 one slot-clock half-period after the strobe, where the last packet of
* the period before has ended, BIT mid-period and BIT's last edge, which arlem.modulator checks
* against DOUT.

.include cells/arlem_frontend.spice
.include cells/arlem_gmc.spice
.include cells/arlem.spice
.include benches/sequencer_cosim.inc
.param ts=390.625n tslot={ts/4} edge=2n trst=1u
.param vin_dc=0.4

VDD vdd 0 {vdd}

* references and input, through their source impedance
VREFP refp0 0 1.1
RREFP refp0 refp 50
VREFN refn0 0 0.3
RREFN refn0 refn 50
VCM cm0 0 0.7
RCM cm0 cm 1k
VIP ip0 0 {0.7 + vin_dc/2}
RIP ip0 ip 100
VIN in0 0 {0.7 - vin_dc/2}
RIN in0 in 100

* clocks: CLK_FS rises with the CLK_SLOT edge that starts slot 0
VSLOT slot0 0 PULSE(0 {vdd} 0 {edge} {edge} {tslot/2-edge} {tslot})
RSLOT slot0 clkslot 100
VFS fs0 0 PULSE(0 {vdd} 0 {edge} {edge} {ts/2-edge} {ts})
RFS fs0 clkfs 100
VRST rst0 0 PWL(0 0 {trst} 0 {trst+edge} {vdd})
RRST rst0 rst_n 100
VSINGLE single 0 0

XA ip in refp refn cm clkfs clkslot clk_fs_r clk_slot_r strobe c0 c1 c2 c3 p0 p1 p2 p3 n0 n1 n2 n3 bit vdd 0 arlem
XSEQ clk_slot_r clk_fs_r bit rst_n single strobe c0 c1 c2 c3 p0 p1 p2 p3 n0 n1 n2 n3 unknown dout vdd 0 arlem_sequencer_cosim

* replicas for the ideal
XRR1 rr1 0 0 sky130_fd_pr__res_high_po w=0.69 l=530
VRR1 rr1 0 0.4
XRCU rcu 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
VRCU rcu 0 PWL(0 0 1u 1)
XRC1 rc1 0 sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
VRC1 rc1 0 PWL(0 0 1u 1)

.ic v(xa.x1p)=0.7 v(xa.x1n)=0.7
.option klu
.control
set num_threads=1
* With any XSPICE device ngspice lowers trtol from 7 to 1 for the whole circuit, and the
* step then stays at tens of ps for 10 ns after every slot edge. At 3 the modulator's figures
* hold at every corner in a third less time; at 7 the gain error at ss_cold moves 0.09 points.
set xtrtol=3
save vdd bit dout strobe unknown ip in refp refn xa.x1p xa.x1n xa.x2p xa.x2n vdd#branch vrefp#branch vrr1#branch vrcu#branch vrc1#branch
tran 1n 109.5u 0 2n

* window from the 17th strobe
let ts = 390.625e-9
meas tran vdd_level find v(vdd) at=1u
let half = 0.5*vdd_level
meas tran tstart when v(strobe)=$&half rise=17
let t1 = tstart + ts/8
let t2 = tstart + 256*ts + ts/8
let x1 = v(xa.x1p) - v(xa.x1n)
meas tran x1_start find x1 at=$&t1
meas tran x1_end find x1 at=$&t2
let vinput = v(ip) - v(in)
let vreference = v(refp) - v(refn)
meas tran vin avg vinput from=$&t1 to=$&t2
meas tran vref avg vreference from=$&t1 to=$&t2
meas tran idd avg vdd#branch from=$&t1 to=$&t2
meas tran iref avg vrefp#branch from=$&t1 to=$&t2
meas tran supply avg v(vdd) from=$&t1 to=$&t2
meas tran unknown_peak max v(unknown) from=0 to=$&t2
meas tran ir1 find vrr1#branch at=0.5u
meas tran icu find vrcu#branch at=0.5u
meas tran ic1 find vrc1#branch at=0.5u
let r1 = 0.4/abs(ir1)
let cu = abs(icu)/1e6
let c1 = abs(ic1)/1e6
let unknown = unknown_peak gt half
* state at the first strobe, from which the real-number model starts
meas tran tfirst when v(strobe)=$&half rise=1
let tbit = tfirst + ts/2
let y = v(xa.x2p) - v(xa.x2n)
meas tran x1_first find x1 at=$&tfirst
meas tran y_first find y at=$&tfirst
meas tran bit_first find v(dout) at=$&tbit
echo "modulator_start x1=$&x1_first y=$&y_first bit=$&bit_first"
echo "modulator_window vin=$&vin vref=$&vref vdd=$&supply r1=$&r1 cu=$&cu c1=$&c1 x1_start=$&x1_start x1_end=$&x1_end idd=$&idd iref=$&iref unknown=$&unknown"

* one bit per period: DOUT and BIT mid-period, x1 after the last packet, BIT's last edge
* A measure that fails leaves its vector as it was, so DOUT, BIT and x1 are first set to values
* that the post script refuses, and the edge to one before the strobe, read as no edge.
let n = 0
while n < 256
  let tstrobe = tstart + n*ts
  let tmid = tstrobe + ts/2
  let tread = tstrobe + ts/8
  let tnext = tstrobe + ts
  let d = half
  let b = half
  let xr = 1e3
  let e = -1
  meas tran d find v(dout) at=$&tmid
  meas tran b find v(bit) at=$&tmid
  meas tran xr find x1 at=$&tread
  meas tran e when v(bit)=$&half cross=last from=$&tstrobe to=$&tnext
  let lag = e - tstrobe
  echo "modulator_bit n=$&n v=$&d bit=$&b x1=$&xr edge=$&lag"
  let n = n + 1
end
.endc
.end
