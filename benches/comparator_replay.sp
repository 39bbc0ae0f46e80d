comparator replay: loop waveforms of y around the strobes, at the loop decks' solver settings
* The strobes come from the sequencer in d_cosim, with the modulator bench's clocks, reset and clock
* receivers, so they fall where they fall in the loop. Q carries the loop's 10 fF wire and the
* sequencer's input bridge. Each input is driven through 10 kOhm and 2.5 pF as in benches/comparator.sp.
* Each period replays one case of tests/cases/comparator_replay, whose source ahead of the RC is
* y + RC dy/dt, so the inputs follow y. It is read by filesource rather than a PWL source, because a
* PWL source's breakpoints would change the step control under study.
* The solver settings are those of benches/modulator.sp (KLU, xtrtol 3, a 2 ns step limit), with
* reltol from reltol_loop, the kit's 1e-3 unless set with --at. arlem.replay reads the replay_strobe
* lines: y at the strobe, DOUT after the sequencer's sample, Q mid-period, Q's last edge (-1 for none).

.include benches/sequencer_cosim.inc
.include tests/cases/comparator_replay/cases.inc
.param ts=390.625n tslot={ts/4} edge=2n trst=1u
.param reltol_loop=1e-3 band=0.5m
.param tstop={tfirst + (skip + ncase)*ts}
.csparam ts={ts} ncase={ncase} skip={skip} reltol_loop={reltol_loop} band={band} tstop={tstop}

VDD vdd 0 {vdd}

* clocks and reset of the modulator bench
VSLOT slot0 0 PULSE(0 {vdd} 0 {edge} {edge} {tslot/2-edge} {tslot})
RSLOT slot0 clkslot 100
VFS fs0 0 PULSE(0 {vdd} 0 {edge} {edge} {ts/2-edge} {ts})
RFS fs0 clkfs 100
VRST rst0 0 PWL(0 0 {trst} 0 {trst+edge} {vdd})
RRST rst0 rst_n 100
VSINGLE single 0 0

* clock receivers of cells/arlem.spice
.subckt replay_receiver in out vdd vss
XM1N inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1P inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2N out inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2P out inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends replay_receiver
XRFS clkfs clk_fs_r vdd 0 replay_receiver
XRSLOT clkslot clk_slot_r vdd 0 replay_receiver

XSEQ clk_slot_r clk_fs_r bit rst_n single strobe c0 c1 c2 c3 p0 p1 p2 p3 n0 n1 n2 n3 unknown dout vdd 0 arlem_sequencer_cosim
CWSTROBE strobe 0 10f

* replayed y
AY [ysource] yreplay
.model yreplay filesource (file="$ROOT/tests/cases/comparator_replay/y.txt" amploffset=[0] amplscale=[1e-3]
+ timeoffset=0 timescale=1e-9 timerelative=false amplstep=false)
VCM cm 0 0.7
EIP inp0 cm ysource 0 0.5
EIN inn0 cm ysource 0 -0.5
RIP inp0 inp 10k
RIN inn0 inn 10k
CIP inp 0 2.5p
CIN inn 0 2.5p

XC inp inn strobe bit bitb vdd 0 arlem_comparator
CWBIT bit 0 10f

.option klu
.control
set num_threads=1
set xtrtol=3
option reltol=$&reltol_loop
save bit dout strobe unknown inp inn vdd
tran 1n $&tstop 0 2n
rusage trantime

meas tran vhigh find v(vdd) at=10n
let half = vhigh/2
let y = v(inp) - v(inn)
let strobes_read = 0
let wrong_sign = 0
let split = 0
let late_edges = 0
let latest_edge_ns = -1
let k = 0
while k lt ncase
  let rise = k + skip + 1
  let tstrobe = -1
  meas tran tstrobe when v(strobe)=$&half rise=$&rise
  if tstrobe gt 0
    let strobes_read = strobes_read + 1
  end
  let tdout = tstrobe + 100e-9
  let tmid = tstrobe + ts/2
  let tend = tstrobe + ts - 2e-9
  let ys = 0
  let d = half
  let qm = half
  meas tran ys find y at=$&tstrobe
  meas tran d find v(dout) at=$&tdout
  meas tran qm find v(bit) at=$&tmid
  let dhigh = d gt half
  let qhigh = qm gt half

  * a crossing is looked for only where Q spans the threshold, so the measure cannot fail
  let qmax = 0
  let qmin = 0
  meas tran qmax max v(bit) from=$&tstrobe to=$&tend
  meas tran qmin min v(bit) from=$&tstrobe to=$&tend
  let edge_ns = -1
  if qmax gt half
    if qmin lt half
      let tedge = -1
      meas tran tedge when v(bit)=$&half cross=last from=$&tstrobe to=$&tend
      if tedge gt 0
        let edge_ns = 1e9*(tedge - tstrobe)
      end
    end
  end

  if abs(ys) gt band
    if dhigh ne (ys gt 0)
      let wrong_sign = wrong_sign + 1
    end
  end
  if qhigh ne dhigh
    let split = split + 1
  end
  if edge_ns gt 30
    let late_edges = late_edges + 1
  end
  if edge_ns gt latest_edge_ns
    let latest_edge_ns = edge_ns
  end
  let y_mv = 1e3*ys
  echo "replay_strobe n=$&k y_mv=$&y_mv dout=$&dhigh q=$&qhigh edge_ns=$&edge_ns"
  let k = k + 1
end

meas tran unknown_peak max v(unknown)
let unknown = unknown_peak gt half
echo "reltol_loop = $&reltol_loop"
echo "strobes_read = $&strobes_read"
echo "wrong_sign = $&wrong_sign"
echo "split = $&split"
echo "late_edges = $&late_edges"
echo "latest_edge_ns = $&latest_edge_ns"
echo "unknown = $&unknown"
.endc
.end
