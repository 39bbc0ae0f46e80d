* sequencer d_cosim smoke test

.include sequencer_cosim.inc

.param slot=97.65625n
.param period={4*slot}
.param edge=2n
.param start=50n

.subckt smoke_load in vdd vss
* minimum-size inverter, the gate load of a driver stage
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pmos twice the nmos width for equal edges
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends smoke_load

vdd vdd 0 {vdd}

* clocks, bit and controls through 1 kOhm
vclk_slot clk_slot_s 0 pulse(0 {vdd} {start} {edge} {edge} {slot/2-edge} {slot})
vclk_fs clk_fs_s 0 pulse(0 {vdd} {start} {edge} {edge} {2*slot-edge} {period})
vbit bit_s 0 pulse(0 {vdd} {start+20n} {edge} {edge} {period-edge} {2*period})
vrst_n rst_n_s 0 pwl(0 0 200n 0 {200n+edge} {vdd})
rclk_slot clk_slot_s clk_slot 1k
rclk_fs clk_fs_s clk_fs 1k
rbit bit_s bit 1k
rrst_n rst_n_s rst_n 1k
rsingle single 0 1k

xdut clk_slot clk_fs bit rst_n single strobe
+ charge0 charge1 charge2 charge3 dumpp0 dumpp1 dumpp2 dumpp3
+ dumpn0 dumpn1 dumpn2 dumpn3 unknown dout vdd 0 arlem_sequencer_cosim

xload_strobe strobe vdd 0 smoke_load
xload_charge0 charge0 vdd 0 smoke_load
xload_charge1 charge1 vdd 0 smoke_load
xload_charge2 charge2 vdd 0 smoke_load
xload_charge3 charge3 vdd 0 smoke_load
xload_dumpp0 dumpp0 vdd 0 smoke_load
xload_dumpp1 dumpp1 vdd 0 smoke_load
xload_dumpp2 dumpp2 vdd 0 smoke_load
xload_dumpp3 dumpp3 vdd 0 smoke_load
xload_dumpn0 dumpn0 vdd 0 smoke_load
xload_dumpn1 dumpn1 vdd 0 smoke_load
xload_dumpn2 dumpn2 vdd 0 smoke_load
xload_dumpn3 dumpn3 vdd 0 smoke_load
xload_dout dout vdd 0 smoke_load

.control
set num_threads=1
save vdd strobe charge0 dumpp0 dumpn0 unknown dout
tran 0.2n 1.75u

* the first running period carries bit 1, the next one bit 0
meas tran supply avg v(vdd)
let threshold = supply/2
meas tran unknown_max max v(unknown)
meas tran strobe_rise when v(strobe)=$&threshold rise=1
meas tran strobe_fall when v(strobe)=$&threshold fall=1
meas tran dumpp_rise when v(dumpp0)=$&threshold rise=1
meas tran dumpp_fall when v(dumpp0)=$&threshold fall=1
meas tran dumpn_rise when v(dumpn0)=$&threshold rise=1
meas tran charge_fall when v(charge0)=$&threshold fall=1
meas tran dout_rise when v(dout)=$&threshold rise=1
let unknown_values = unknown_max gt threshold
let strobe_ns = (strobe_fall - strobe_rise)*1e9
let dump_ns = (dumpp_fall - dumpp_rise)*1e9
let charge_gap_ns = (dumpp_rise - charge_fall)*1e9
let bit_period_ns = (dumpn_rise - dumpp_rise)*1e9
let dout_ns = (dout_rise - strobe_rise)*1e9
print unknown_values
print strobe_ns
print dump_ns
print charge_gap_ns
print bit_period_ns
print dout_ns
.endc

.end
