mobilekey macro bench: wake, evaluate and read rows 0 and 1 through the sequencer
* ==============================================================================
* macro.sp -- whole macro with the sequencer in d_cosim
* ==============================================================================

.include spice/mobilekey_array.spice
.include spice/mobilekey_core.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD     vdd      0  {vdd}
VBENCH  vbench   0  {vdd}

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

.model to_logic   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
* The co-simulation cannot step back. An output that falls inside a solver
* step more than the output delay before its end makes d_cosim cut the step
* back to it, and where the solver then rejects that point it lands behind
* the sequencer's time. A delay longer than the 2 ns maximum step avoids the
* cut, so every output of the sequencer reaches the macro 2.5 ns after its edge.
.model sequencer  d_cosim simulation="ivlng" delay=2.5n sim_args=["$ROOT/build/cosim/mobilekey_macro_host.vvp"]

* The 50 MHz clock is made inside the co-simulation, since only the sequencer
* takes it
ATOLOGIC [qs15 qs14 qs13 qs12 qs11 qs10 qs9 qs8 qs7 qs6 qs5 qs4 qs3 qs2 qs1 qs0] [qd15 qd14 qd13 qd12 qd11 qd10 qd9 qd8 qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0] to_logic
ASEQ [qd15 qd14 qd13 qd12 qd11 qd10 qd9 qd8 qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0]
+ [sleep_n_d iso_n_d line7_d line6_d line5_d line4_d line3_d line2_d line1_d line0_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pre_d dis_n_d sae_d rail_d step_d] sequencer
AFROMLOGIC [sleep_n_d iso_n_d line7_d line6_d line5_d line4_d line3_d line2_d line1_d line0_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pre_d dis_n_d sae_d rail_d]
+ [sleep_n_s iso_n_s line7_s line6_s line5_s line4_s line3_s line2_s line1_s line0_s sel7_s sel6_s sel5_s sel4_s sel3_s sel2_s sel1_s sel0_s pre_s dis_n_s sae_s rail_s] from_logic

* Time points only. STEP toggles every 0.8 ns while the cells decide, and
* each ramp corner is a breakpoint. It drives nothing of the macro.
.model step_marks dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=800p t_fall=800p)
ASTEP [step_d] [step] step_marks
RSTEP step 0 1meg

* ------------------------------------------------------------------------------
* Control buffers on the bench supply
* ------------------------------------------------------------------------------

* Small cells only, because the control drivers of the core carry the gate
* charge of PRE_B, DIS, SAE, ISO and RAIL from VDD.

XBSLEEP   sleep_n_s 0 0 vbench vbench sleep  sky130_fd_sc_hd__inv_1
XBISO     iso_n_s 0 0 vbench vbench iso    sky130_fd_sc_hd__inv_1
XBLINE7   line7_s 0 0 vbench vbench line7  sky130_fd_sc_hd__buf_1
XBLINE6   line6_s 0 0 vbench vbench line6  sky130_fd_sc_hd__buf_1
XBLINE5   line5_s 0 0 vbench vbench line5  sky130_fd_sc_hd__buf_1
XBLINE4   line4_s 0 0 vbench vbench line4  sky130_fd_sc_hd__buf_1
XBLINE3   line3_s 0 0 vbench vbench line3  sky130_fd_sc_hd__buf_1
XBLINE2   line2_s 0 0 vbench vbench line2  sky130_fd_sc_hd__buf_1
XBLINE1   line1_s 0 0 vbench vbench line1  sky130_fd_sc_hd__buf_1
XBLINE0   line0_s 0 0 vbench vbench line0  sky130_fd_sc_hd__buf_1
XBSEL7    sel7_s 0 0 vbench vbench sel7   sky130_fd_sc_hd__buf_1
XBSEL6    sel6_s 0 0 vbench vbench sel6   sky130_fd_sc_hd__buf_1
XBSEL5    sel5_s 0 0 vbench vbench sel5   sky130_fd_sc_hd__buf_1
XBSEL4    sel4_s 0 0 vbench vbench sel4   sky130_fd_sc_hd__buf_1
XBSEL3    sel3_s 0 0 vbench vbench sel3   sky130_fd_sc_hd__buf_1
XBSEL2    sel2_s 0 0 vbench vbench sel2   sky130_fd_sc_hd__buf_1
XBSEL1    sel1_s 0 0 vbench vbench sel1   sky130_fd_sc_hd__buf_1
XBSEL0    sel0_s 0 0 vbench vbench sel0   sky130_fd_sc_hd__buf_1
XBPRE_B   pre_s 0 0 vbench vbench pre_b  sky130_fd_sc_hd__inv_1
XBDIS     dis_n_s 0 0 vbench vbench dis    sky130_fd_sc_hd__inv_1
XBSAE     sae_s 0 0 vbench vbench sae    sky130_fd_sc_hd__buf_1
XBRAIL    rail_s 0 0 vbench vbench rail  sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

XCORE vdd 0 sleep iso pre_b dis sae rail
+ line0 line1 line2 line3 line4 line5 line6 line7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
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

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Power-down leaves VVDD collapsed before the wake
.ic v(xcore.vvdd)=0

.control
save v(vdd) v(xcore.vvdd) i(vdd) v(dis) v(sae) v(step)
save v(xcore.xsa0.sn) v(xcore.xsa0.rn) v(xcore.xsa1.sn) v(xcore.xsa1.rn) v(xcore.xsa2.sn) v(xcore.xsa2.rn) v(xcore.xsa3.sn) v(xcore.xsa3.rn)
save v(xcore.xsa4.sn) v(xcore.xsa4.rn) v(xcore.xsa5.sn) v(xcore.xsa5.rn) v(xcore.xsa6.sn) v(xcore.xsa6.rn) v(xcore.xsa7.sn) v(xcore.xsa7.rn)
save v(xcore.xsa8.sn) v(xcore.xsa8.rn) v(xcore.xsa9.sn) v(xcore.xsa9.rn) v(xcore.xsa10.sn) v(xcore.xsa10.rn) v(xcore.xsa11.sn) v(xcore.xsa11.rn)
save v(xcore.xsa12.sn) v(xcore.xsa12.rn) v(xcore.xsa13.sn) v(xcore.xsa13.rn) v(xcore.xsa14.sn) v(xcore.xsa14.rn) v(xcore.xsa15.sn) v(xcore.xsa15.rn)
save v(xcore.xarray.xtile0.xcell00.q) v(xcore.xarray.xtile0.xcell00.qb) v(xcore.xarray.xtile0.xcell01.q) v(xcore.xarray.xtile0.xcell01.qb) v(xcore.xarray.xtile1.xcell00.q) v(xcore.xarray.xtile1.xcell00.qb) v(xcore.xarray.xtile1.xcell01.q) v(xcore.xarray.xtile1.xcell01.qb)
save v(xcore.xarray.xtile2.xcell00.q) v(xcore.xarray.xtile2.xcell00.qb) v(xcore.xarray.xtile2.xcell01.q) v(xcore.xarray.xtile2.xcell01.qb) v(xcore.xarray.xtile3.xcell00.q) v(xcore.xarray.xtile3.xcell00.qb) v(xcore.xarray.xtile3.xcell01.q) v(xcore.xarray.xtile3.xcell01.qb)
save v(xcore.xarray.xtile4.xcell00.q) v(xcore.xarray.xtile4.xcell00.qb) v(xcore.xarray.xtile4.xcell01.q) v(xcore.xarray.xtile4.xcell01.qb) v(xcore.xarray.xtile5.xcell00.q) v(xcore.xarray.xtile5.xcell00.qb) v(xcore.xarray.xtile5.xcell01.q) v(xcore.xarray.xtile5.xcell01.qb)
save v(xcore.xarray.xtile6.xcell00.q) v(xcore.xarray.xtile6.xcell00.qb) v(xcore.xarray.xtile6.xcell01.q) v(xcore.xarray.xtile6.xcell01.qb) v(xcore.xarray.xtile7.xcell00.q) v(xcore.xarray.xtile7.xcell00.qb) v(xcore.xarray.xtile7.xcell01.q) v(xcore.xarray.xtile7.xcell01.qb)
save v(xcore.xarray.xtile0.xcell10.q) v(xcore.xarray.xtile0.xcell10.qb) v(xcore.xarray.xtile0.xcell11.q) v(xcore.xarray.xtile0.xcell11.qb) v(xcore.xarray.xtile1.xcell10.q) v(xcore.xarray.xtile1.xcell10.qb) v(xcore.xarray.xtile1.xcell11.q) v(xcore.xarray.xtile1.xcell11.qb)
save v(xcore.xarray.xtile2.xcell10.q) v(xcore.xarray.xtile2.xcell10.qb) v(xcore.xarray.xtile2.xcell11.q) v(xcore.xarray.xtile2.xcell11.qb) v(xcore.xarray.xtile3.xcell10.q) v(xcore.xarray.xtile3.xcell10.qb) v(xcore.xarray.xtile3.xcell11.q) v(xcore.xarray.xtile3.xcell11.qb)
save v(xcore.xarray.xtile4.xcell10.q) v(xcore.xarray.xtile4.xcell10.qb) v(xcore.xarray.xtile4.xcell11.q) v(xcore.xarray.xtile4.xcell11.qb) v(xcore.xarray.xtile5.xcell10.q) v(xcore.xarray.xtile5.xcell10.qb) v(xcore.xarray.xtile5.xcell11.q) v(xcore.xarray.xtile5.xcell11.qb)
save v(xcore.xarray.xtile6.xcell10.q) v(xcore.xarray.xtile6.xcell10.qb) v(xcore.xarray.xtile6.xcell11.q) v(xcore.xarray.xtile6.xcell11.qb) v(xcore.xarray.xtile7.xcell10.q) v(xcore.xarray.xtile7.xcell10.qb) v(xcore.xarray.xtile7.xcell11.q) v(xcore.xarray.xtile7.xcell11.qb)
* The extracted tile names its cell nodes xcellRC_q, so both forms are saved
save v(xcore.xarray.xtile0.xcell00_q) v(xcore.xarray.xtile0.xcell00_qb) v(xcore.xarray.xtile0.xcell01_q) v(xcore.xarray.xtile0.xcell01_qb) v(xcore.xarray.xtile1.xcell00_q) v(xcore.xarray.xtile1.xcell00_qb) v(xcore.xarray.xtile1.xcell01_q) v(xcore.xarray.xtile1.xcell01_qb)
save v(xcore.xarray.xtile2.xcell00_q) v(xcore.xarray.xtile2.xcell00_qb) v(xcore.xarray.xtile2.xcell01_q) v(xcore.xarray.xtile2.xcell01_qb) v(xcore.xarray.xtile3.xcell00_q) v(xcore.xarray.xtile3.xcell00_qb) v(xcore.xarray.xtile3.xcell01_q) v(xcore.xarray.xtile3.xcell01_qb)
save v(xcore.xarray.xtile4.xcell00_q) v(xcore.xarray.xtile4.xcell00_qb) v(xcore.xarray.xtile4.xcell01_q) v(xcore.xarray.xtile4.xcell01_qb) v(xcore.xarray.xtile5.xcell00_q) v(xcore.xarray.xtile5.xcell00_qb) v(xcore.xarray.xtile5.xcell01_q) v(xcore.xarray.xtile5.xcell01_qb)
save v(xcore.xarray.xtile6.xcell00_q) v(xcore.xarray.xtile6.xcell00_qb) v(xcore.xarray.xtile6.xcell01_q) v(xcore.xarray.xtile6.xcell01_qb) v(xcore.xarray.xtile7.xcell00_q) v(xcore.xarray.xtile7.xcell00_qb) v(xcore.xarray.xtile7.xcell01_q) v(xcore.xarray.xtile7.xcell01_qb)
save v(xcore.xarray.xtile0.xcell10_q) v(xcore.xarray.xtile0.xcell10_qb) v(xcore.xarray.xtile0.xcell11_q) v(xcore.xarray.xtile0.xcell11_qb) v(xcore.xarray.xtile1.xcell10_q) v(xcore.xarray.xtile1.xcell10_qb) v(xcore.xarray.xtile1.xcell11_q) v(xcore.xarray.xtile1.xcell11_qb)
save v(xcore.xarray.xtile2.xcell10_q) v(xcore.xarray.xtile2.xcell10_qb) v(xcore.xarray.xtile2.xcell11_q) v(xcore.xarray.xtile2.xcell11_qb) v(xcore.xarray.xtile3.xcell10_q) v(xcore.xarray.xtile3.xcell10_qb) v(xcore.xarray.xtile3.xcell11_q) v(xcore.xarray.xtile3.xcell11_qb)
save v(xcore.xarray.xtile4.xcell10_q) v(xcore.xarray.xtile4.xcell10_qb) v(xcore.xarray.xtile4.xcell11_q) v(xcore.xarray.xtile4.xcell11_qb) v(xcore.xarray.xtile5.xcell10_q) v(xcore.xarray.xtile5.xcell10_qb) v(xcore.xarray.xtile5.xcell11_q) v(xcore.xarray.xtile5.xcell11_qb)
save v(xcore.xarray.xtile6.xcell10_q) v(xcore.xarray.xtile6.xcell10_qb) v(xcore.xarray.xtile6.xcell11_q) v(xcore.xarray.xtile6.xcell11_qb) v(xcore.xarray.xtile7.xcell10_q) v(xcore.xarray.xtile7.xcell10_qb) v(xcore.xarray.xtile7.xcell11_q) v(xcore.xarray.xtile7.xcell11_qb)
option klu

* Device bypass skips a device whose terminal voltages moved less than the
* solver's tolerances since its last evaluation, which saves a tenth to a
* quarter of the cost of a point. The maximum step is 2 ns, and 0.5 ns
* wherever STEP marks.
option bypass=1
tran 2n 2220n
set filetype=binary
write macro.raw
.endc

.end
