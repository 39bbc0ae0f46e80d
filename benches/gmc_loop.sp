gmc_loop: gm-C second integrator, common-mode loop gain and differential figures
.include cells/arlem_gmc.spice

.param vcm_level=0.7 rsource=10k

vdd vdd 0 {vdd}
vsupm vddm 0 {vdd}
vref vcmsrc 0 {vcm_level}

* the IP's own bias, one cell for each instance on the main supply so that supply_ua is the
* gm-C alone, its ota output loaded by the ota's bias diode
XBIASM iotam ibm vdd 0 arlem_bias
XBIASG iotag ibg vdd 0 arlem_bias
XBIASV iotav ibv vdd 0 arlem_bias
XBIASI iotai ibi vdd 0 arlem_bias
XLOADM iotam iotam vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADG iotag iotag vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADV iotav iotav vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADI iotai iotai vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* main instance with the comparator as its load, held in reset
rvcmm vcmsrc vcmm {rsource}
vinpm inpms vcmsrc dc 0 ac 0.5
vinnm innms vcmsrc dc 0 ac -0.5
rinpm inpms inpm {rsource}
rinnm innms innm {rsource}
xdut inpm innm outpm outnm vcmm ibm vddm 0 arlem_gmc
xcmpm outpm outnm 0 qm qbm vdd 0 arlem_comparator

* transconductance copy with its outputs held
vid vid 0 0
vod vod 0 0
rvcmg vcmsrc vcmg {rsource}
einpg inpgs vcmsrc vid 0 0.5
einng inngs vcmsrc vid 0 -0.5
rinpg inpgs inpg {rsource}
rinng inngs inng {rsource}
xgm inpg inng outpg outng vcmg ibg vdd 0 arlem_gmc
vholdp outpg outpgs 0
vholdn outng outngs 0
eoutpg outpgs vcmsrc vod 0 0.5
eoutng outngs vcmsrc vod 0 -0.5

* common-mode loop opened at the load gate line, voltage injection
rvcmv vcmsrc vcmv {rsource}
rinpv vcmsrc inpv {rsource}
rinnv vcmsrc innv {rsource}
xcorev inpv innv outpv outnv ncmbv vcmv ibv vdd 0 arlem_gmc_core
xcmfbv outpv outnv ncmav vcmv ibv vdd 0 arlem_gmc_cmfb
vprobev ncmbv ncmav dc 0 ac 1
xcmpv outpv outnv 0 qv qbv vdd 0 arlem_comparator

* common-mode loop opened at the same point, current injection
rvcmi vcmsrc vcmi {rsource}
rinpi vcmsrc inpi {rsource}
rinni vcmsrc inni {rsource}
xcorei inpi inni outpi outni ncmbi vcmi ibi vdd 0 arlem_gmc_core
xcmfbi outpi outni ncmai vcmi ibi vdd 0 arlem_gmc_cmfb
vprobei ncmbi ncmai dc 0 ac 0
iprobei 0 ncmbi dc 0 ac 1
xcmpi outpi outni 0 qi qbi vdd 0 arlem_comparator

.control
set num_threads=1
save outpm outnm vcmm xdut.xcore.zp ncmav ncmbv vprobei#branch vsupm#branch vholdp#branch vholdn#branch

op
let cm_error_mv = 1e3*((v(outpm)+v(outnm))/2-v(vcmm))
let supply_ua = -1e6*i(vsupm)
echo "cm_error_mv = $&cm_error_mv"
echo "supply_ua = $&supply_ua"

ac dec 20 1m 1g
let hdiff = v(outpm)-v(outnm)
let hdiff_db = db(hdiff)
* 1 mHz stands for DC, far below the pole set by the output resistance and C2
meas ac gain_low_db find hdiff_db at=1m
let zratio = mag(v(xdut.xcore.zp)/(v(outpm)-v(xdut.xcore.zp)))
meas ac zratio_100k find zratio at=100k
let dc_gain_db = gain_low_db
let zero_khz = 100/zratio_100k
echo "dc_gain_db = $&dc_gain_db"
echo "zero_khz = $&zero_khz"

* middlebrook's combination of the voltage and current return ratios
let tv = -v(ncmav)/v(ncmbv)
let ti = i(vprobei)/(1-i(vprobei))
let tcm = (tv*ti-1)/(tv+ti+2)
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)
meas ac cm_low_db find tcm_db at=1m
meas ac cm_ugf when tcm_db=0 cross=last
meas ac cm_deg find tcm_deg at=cm_ugf
let cm_phase_margin_deg = 180+cm_deg
let cm_unity_gain_khz = cm_ugf/1e3
let cm_loop_dc_db = cm_low_db
echo "cm_loop_dc_db = $&cm_loop_dc_db"
echo "cm_unity_gain_khz = $&cm_unity_gain_khz"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"

* each sweep point of the free-running copies starts a gmin stepping, so the sweeps hold two points
dc vid -0.01 0.01 0.02
let iside = (i(vholdp)-i(vholdn))/2
meas dc ineg find iside at=-0.01
meas dc ipos find iside at=0.01
dc vid -0.4 0.4 0.8
let iside = (i(vholdp)-i(vholdn))/2
meas dc ilow find iside at=-0.4
meas dc ihigh find iside at=0.4

* gm with the outputs held at +-0.4 V differential, small and full input
alter vod dc=0.4
dc vid -0.01 0.01 0.02
let iside = (i(vholdp)-i(vholdn))/2
meas dc ineg_up find iside at=-0.01
meas dc ipos_up find iside at=0.01
dc vid -0.4 0.4 0.8
let iside = (i(vholdp)-i(vholdn))/2
meas dc ilow_up find iside at=-0.4
meas dc ihigh_up find iside at=0.4
alter vod dc=-0.4
dc vid -0.01 0.01 0.02
let iside = (i(vholdp)-i(vholdn))/2
meas dc ineg_down find iside at=-0.01
meas dc ipos_down find iside at=0.01
dc vid -0.4 0.4 0.8
let iside = (i(vholdp)-i(vholdn))/2
meas dc ilow_down find iside at=-0.4
meas dc ihigh_down find iside at=0.4
let gm_centre = (dc1.ipos-dc1.ineg)/0.02
let gm_us = 1e6*gm_centre
let input_gain_error_pct = 100*((dc2.ihigh-dc2.ilow)/0.8/gm_centre-1)
let error_up = abs((dc3.ipos_up-dc3.ineg_up)/0.02/gm_centre-1)
let error_down = abs((dc5.ipos_down-dc5.ineg_down)/0.02/gm_centre-1)
let output_gain_error_pct = 50*(error_up+error_down+abs(error_up-error_down))
let joint_up = abs((dc4.ihigh_up-dc4.ilow_up)/0.8/gm_centre-1)
let joint_down = abs((dc6.ihigh_down-dc6.ilow_down)/0.8/gm_centre-1)
let joint_gain_error_pct = 50*(joint_up+joint_down+abs(joint_up-joint_down))
echo "gm_us = $&gm_us"
echo "input_gain_error_pct = $&input_gain_error_pct"
echo "output_gain_error_pct = $&output_gain_error_pct"
echo "joint_gain_error_pct = $&joint_gain_error_pct"
.endc
.end
