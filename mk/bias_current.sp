bias currents of arlem_bias into the first integrator and the gm-C stage
* The core and its loads are those of the injection bench, with the dac held. The currents are
* averaged over the last 10 us of a transient, because a failed operating point would leave the
* start-up branch undecided. Both currents flow into the bias cell, so they are printed negated.

.include cells/arlem_frontend.spice
.include cells/arlem_gmc.spice
.include build/records/arlem_bias_trim.spice
.param lset=118

VSUPPLY supply 0 PWL(0 0 10u 0 20u {vdd})
RSUPPLY supply vdd 10
VREFP refp0 0 1.1
RREFP refp0 refp 50
VREFN refn0 0 0.3
RREFN refn0 refn 50
VCM cm0 0 0.7
RCM cm0 cm 1k
VIP ip0 0 0.7
RIP ip0 ip 100
VIN in0 0 0.7
RIN in0 in 100

XBIAS ibo0 ibg0 vdd 0 arlem_bias_trim lset={lset}
VIBO ibo0 ibo 0
VIBG ibg0 ibg 0

XFE ip in vgp vgn x1p x1n x1p x1n refp refn cm ibo vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd 0 arlem_frontend
XGMC x1p x1n x2p x2n cm ibg vdd 0 arlem_gmc
XCMP x2p x2n 0 q qb vdd 0 arlem_comparator

.control
set num_threads=1
save i(vibo) i(vibg) ibo ibg
tran 20n 80u 0 50n
meas tran ibo_avg avg i(vibo) from=70u to=80u
meas tran ibg_avg avg i(vibg) from=70u to=80u
meas tran ibo_pin avg v(ibo) from=70u to=80u
let ib_ota_ua = -1e6*ibo_avg
let ib_gmc_ua = -1e6*ibg_avg
print ib_ota_ua ib_gmc_ua
echo "ib_ota_pin_v = $&ibo_pin"
.endc
.end
