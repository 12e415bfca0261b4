mobilekey leakage bench: core held in power-down
* ==============================================================================
* leakage.sp -- power-down supply current of the macro
* ==============================================================================

.include spice/mobilekey_array.spice
.include spice/mobilekey_core.spice

VDD     vdd     0  {vdd}
VBENCH  vbench  0  {vdd}
VHIGH   high_s  0  {vdd}
VLOW    low_s   0  0

* ------------------------------------------------------------------------------
* Power-down controls through the bench buffers
* ------------------------------------------------------------------------------

XBSLEEP high_s 0 0 vbench vbench sleep  sky130_fd_sc_hd__buf_1
XBISO   high_s 0 0 vbench vbench iso    sky130_fd_sc_hd__buf_1
XBPRE   high_s 0 0 vbench vbench pre_b  sky130_fd_sc_hd__buf_1
XBDIS   high_s 0 0 vbench vbench dis    sky130_fd_sc_hd__buf_1
XBSAE   low_s  0 0 vbench vbench sae    sky130_fd_sc_hd__buf_1
XBLOW   low_s  0 0 vbench vbench low    sky130_fd_sc_hd__buf_1

XCORE vdd 0 sleep iso pre_b dis sae low
+ low low low low low low low low
+ low low low low low low low low
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ mobilekey_core

* Response receivers
XQ0  q0  0 0 vbench vbench qs0  sky130_fd_sc_hd__buf_1
XQ1  q1  0 0 vbench vbench qs1  sky130_fd_sc_hd__buf_1
XQ2  q2  0 0 vbench vbench qs2  sky130_fd_sc_hd__buf_1
XQ3  q3  0 0 vbench vbench qs3  sky130_fd_sc_hd__buf_1
XQ4  q4  0 0 vbench vbench qs4  sky130_fd_sc_hd__buf_1
XQ5  q5  0 0 vbench vbench qs5  sky130_fd_sc_hd__buf_1
XQ6  q6  0 0 vbench vbench qs6  sky130_fd_sc_hd__buf_1
XQ7  q7  0 0 vbench vbench qs7  sky130_fd_sc_hd__buf_1
XQ8  q8  0 0 vbench vbench qs8  sky130_fd_sc_hd__buf_1
XQ9  q9  0 0 vbench vbench qs9  sky130_fd_sc_hd__buf_1
XQ10 q10 0 0 vbench vbench qs10 sky130_fd_sc_hd__buf_1
XQ11 q11 0 0 vbench vbench qs11 sky130_fd_sc_hd__buf_1
XQ12 q12 0 0 vbench vbench qs12 sky130_fd_sc_hd__buf_1
XQ13 q13 0 0 vbench vbench qs13 sky130_fd_sc_hd__buf_1
XQ14 q14 0 0 vbench vbench qs14 sky130_fd_sc_hd__buf_1
XQ15 q15 0 0 vbench vbench qs15 sky130_fd_sc_hd__buf_1

* The header leaks most into a collapsed VVDD
.ic v(xcore.vvdd)=0

.control
save i(vdd) v(xcore.vvdd)
tran 10n 3u 0 10n
meas tran pd_current avg i(vdd) from=2u to=3u
meas tran vvdd_end find v(xcore.vvdd) at=3u
let pd_leakage_na = -pd_current*1e9
echo "pd_leakage_na = $&pd_leakage_na"
echo "vvdd_pd_v = $&vvdd_end"
.endc

.end
