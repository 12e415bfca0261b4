mobilekey wordline and challenge driver testbench

* ==============================================================================
* drivers.sp -- wordline, challenge and precharge driver edges
* ==============================================================================

.param tup   = 100n
.param tdown = 120n
.param tctl  = 150n

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vbuf    vbuf   0 {vdd}
vdd_wl  vdd_wl 0 {vdd}
vdd_ch  vdd_ch 0 {vdd}

vin     in     0 pwl(0 0 {tup} 0 {tup + 0.2n} {vdd} {tdown} {vdd} {tdown + 0.2n} 0)
xbuf_wl in 0 0 vbuf vbuf sel  sky130_fd_sc_hd__buf_4
xbuf_ch in 0 0 vbuf vbuf line sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Drivers and loads
* ------------------------------------------------------------------------------

xwl     sel  wl       vdd_wl 0 mobilekey_wordline_driver
* 32 access gates (30 fF) and the row wire (20 fF), wire estimate
cwl     wl   0 50f

xch     line cp cn    vdd_ch 0 mobilekey_challenge_driver
* 128 cell gates and wire on each output, wire estimate
ccp     cp   0 150f
ccn     cn   0 150f

* DIS and PRE_B fall on one edge, as at mid-release
vdd_ctl vdd_ctl 0 {vdd}
vvdd    vvdd    0 {vdd}
vctl    ctl     0 pwl(0 {vdd} {tctl} {vdd} {tctl + 0.2n} 0)
xbuf_dis ctl 0 0 vbuf vbuf dis_in sky130_fd_sc_hd__buf_4
xbuf_pre ctl 0 0 vbuf vbuf pre_in sky130_fd_sc_hd__buf_4
xdis    dis_in dis_d         vdd_ctl 0 mobilekey_control_driver
xpre    pre_in dis_d pre_b_d vdd_ctl 0 mobilekey_precharge_driver

* the 16 precharge stages of the macro, bitlines of 24 fF
xpc0   bl0   blb0  pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc1   bl1   blb1  pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc2   bl2   blb2  pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc3   bl3   blb3  pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc4   bl4   blb4  pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc5   bl5   blb5  pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc6   bl6   blb6  pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc7   bl7   blb7  pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc8   bl8   blb8  pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc9   bl9   blb9  pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc10  bl10  blb10 pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc11  bl11  blb11 pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc12  bl12  blb12 pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc13  bl13  blb13 pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc14  bl14  blb14 pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
xpc15  bl15  blb15 pre_b_d dis_d 0 vvdd 0 mobilekey_precharge
cbl0   bl0   0 24f
cblb0  blb0  0 24f
cbl1   bl1   0 24f
cblb1  blb1  0 24f
cbl2   bl2   0 24f
cblb2  blb2  0 24f
cbl3   bl3   0 24f
cblb3  blb3  0 24f
cbl4   bl4   0 24f
cblb4  blb4  0 24f
cbl5   bl5   0 24f
cblb5  blb5  0 24f
cbl6   bl6   0 24f
cblb6  blb6  0 24f
cbl7   bl7   0 24f
cblb7  blb7  0 24f
cbl8   bl8   0 24f
cblb8  blb8  0 24f
cbl9   bl9   0 24f
cblb9  blb9  0 24f
cbl10  bl10  0 24f
cblb10 blb10 0 24f
cbl11  bl11  0 24f
cblb11 blb11 0 24f
cbl12  bl12  0 24f
cblb12 blb12 0 24f
cbl13  bl13  0 24f
cblb13 blb13 0 24f
cbl14  bl14  0 24f
cblb14 blb14 0 24f
cbl15  bl15  0 24f
cblb15 blb15 0 24f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save v(vdd_wl) v(sel) v(line) v(wl) v(cp) v(cn) i(vdd_wl) i(vdd_ch) v(dis_d) v(pre_b_d)
tran 10p 300n
meas tran vsup find v(vdd_wl) at=1n
let vlow  = 0.1*vsup
let vhalf = 0.5*vsup
let vhigh = 0.9*vsup

* leakage in the power-down state, SEL = 0 and LINE = 0, after a full cycle
meas tran iwl avg i(vdd_wl) from=200n to=300n
meas tran ich avg i(vdd_ch) from=200n to=300n
let wl_leakage_na = -iwl*1e9
let ch_leakage_na = -ich*1e9
let drivers_leakage_na = 8*(wl_leakage_na + ch_leakage_na)
echo "wl_leakage_na = $&wl_leakage_na"
echo "ch_leakage_na = $&ch_leakage_na"
echo "drivers_leakage_na = $&drivers_leakage_na"

* wordline edges, 10 to 90 %
meas tran wlr trig v(wl) val=$&vlow rise=1 targ v(wl) val=$&vhigh rise=1
meas tran wlf trig v(wl) val=$&vhigh fall=1 targ v(wl) val=$&vlow fall=1
meas tran wld trig v(sel) val=$&vhalf rise=1 targ v(wl) val=$&vhalf rise=1
let wl_rise_ns = wlr*1e9
let wl_fall_ns = wlf*1e9
let wl_delay_ns = wld*1e9
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "wl_delay_ns = $&wl_delay_ns"

* challenge edges, 10 to 90 %
meas tran cnr trig v(cn) val=$&vlow rise=1 targ v(cn) val=$&vhigh rise=1
meas tran cnf trig v(cn) val=$&vhigh fall=1 targ v(cn) val=$&vlow fall=1
meas tran cpf trig v(cp) val=$&vhigh fall=1 targ v(cp) val=$&vlow fall=1
meas tran cpr trig v(cp) val=$&vlow rise=1 targ v(cp) val=$&vhigh rise=1
meas tran cnd trig v(line) val=$&vhalf rise=1 targ v(cn) val=$&vhalf rise=1
meas tran cpd trig v(line) val=$&vhalf rise=1 targ v(cp) val=$&vhalf fall=1
let cn_rise_ns = cnr*1e9
let cn_fall_ns = cnf*1e9
let cp_rise_ns = cpr*1e9
let cp_fall_ns = cpf*1e9
let cn_delay_ns = cnd*1e9
let cp_delay_ns = cpd*1e9
echo "cn_rise_ns = $&cn_rise_ns"
echo "cn_fall_ns = $&cn_fall_ns"
echo "cp_rise_ns = $&cp_rise_ns"
echo "cp_fall_ns = $&cp_fall_ns"
echo "cn_delay_ns = $&cn_delay_ns"
echo "cp_delay_ns = $&cp_delay_ns"

* precharge interlock: the precharge pfets start to conduct (PRE_B below 75 %)
* only after the discharge nfets have stopped (DIS below 25 %)
let vquarter = 0.25*vsup
let vthree   = 0.75*vsup
meas tran disf trig v(dis_d) val=$&vhigh fall=1 targ v(dis_d) val=$&vlow fall=1
meas tran gap  trig v(dis_d) val=$&vquarter fall=1 targ v(pre_b_d) val=$&vthree fall=1
let dis_fall_ns = disf*1e9
let precharge_gap_ns = gap*1e9
echo "dis_fall_ns = $&dis_fall_ns"
echo "precharge_gap_ns = $&precharge_gap_ns"
.endc

.end
