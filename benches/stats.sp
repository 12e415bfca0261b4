mobilekey stats bench: one row of 16 cells, 25 challenges at three supply and temperature points
* ==============================================================================
* stats.sp -- response statistics of one row
* ==============================================================================

.param vsupply = {vdd}
.include benches/stats_stimulus.inc

* ------------------------------------------------------------------------------
* Loads of the bench
* ------------------------------------------------------------------------------

* Devices that only load a net are merged into one device of the summed width,
* with nf keeping each finger at the width of the devices it stands for, so
* gate and junction capacitance stay those of the separate devices. The cells,
* precharge stages, sense inputs and drivers keep their own devices and their
* own mismatch draws.

* The input devices of mobilekey_sense_amp with the strobe low. X, Y and the
* PMOS tail sit at VVDD through the reset devices and the on tail stops, so
* they are tied there. The latch behind them loads no bitline and is left out.
* The two common-mode sinks share all four nets and are one device.
.subckt stats_sense_input BL BLB VVDD VSS
xtail    TAIL  VSS   VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58 ps=4.58  $ tail, strobe low
xin_bl   VVDD  BL    TAIL  VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.5       ad=0.58   as=0.58   pd=4.58 ps=4.58  $ NMOS input pair
xin_blb  VVDD  BLB   TAIL  VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.5       ad=0.58   as=0.58   pd=4.58 ps=4.58
xsink    VVDD  VVDD  TAIL  VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=1    nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84  $ both sinks
xpin_bl  VVDD  BL    VVDD  VVDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5       ad=0.58   as=0.58   pd=4.58 ps=4.58  $ PMOS input pair
xpin_blb VVDD  BLB   VVDD  VVDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5       ad=0.58   as=0.58   pd=4.58 ps=4.58
.ends stats_sense_input

* Off access devices on the bitlines of one column: those of mobilekey_column_load
* (three of the six lumped cells hold each state) and the cell of the unselected
* tile row, which holds its high node on BL. Odd columns swap BL and BLB.
.subckt stats_column_load BL BLB VVDD VSS
xbl_high  BL   VSS  VVDD VSS  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=5.680 ps=5.680  $ three lumped cells and the tile row
xbl_low   BL   VSS  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=4.260 ps=4.260  $ three lumped cells
xblb_high BLB  VSS  VVDD VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=4.260 ps=4.260  $ three lumped cells
xblb_low  BLB  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=5.680 ps=5.680  $ three lumped cells and the tile row
.ends stats_column_load

* Challenge gates and latch leakage of the 16 column loads of a row, as in
* mobilekey_column_load, one device of 16 fingers for each
.subckt stats_row_load CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD VSS
xgate_pa0  VVDD CPA0 VVDD VVDD sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=16  ad=11.6928 as=11.6928 pd=136.32 ps=136.32  $ 16 columns of six cells
xgate_pa1  VVDD CPA1 VVDD VVDD sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=16  ad=11.6928 as=11.6928 pd=136.32 ps=136.32
xgate_pb0  VVDD CPB0 VVDD VVDD sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=16  ad=11.6928 as=11.6928 pd=136.32 ps=136.32
xgate_pb1  VVDD CPB1 VVDD VVDD sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=16  ad=11.6928 as=11.6928 pd=136.32 ps=136.32
xgate_na0  VSS  CNA0 VSS  VSS  sky130_fd_pr__nfet_01v8  w=40.32 l=0.15 nf=16  ad=11.6928 as=11.6928 pd=136.32 ps=136.32
xgate_na1  VSS  CNA1 VSS  VSS  sky130_fd_pr__nfet_01v8  w=40.32 l=0.15 nf=16  ad=11.6928 as=11.6928 pd=136.32 ps=136.32
xgate_nb0  VSS  CNB0 VSS  VSS  sky130_fd_pr__nfet_01v8  w=40.32 l=0.15 nf=16  ad=11.6928 as=11.6928 pd=136.32 ps=136.32
xgate_nb1  VSS  CNB1 VSS  VSS  sky130_fd_pr__nfet_01v8  w=40.32 l=0.15 nf=16  ad=11.6928 as=11.6928 pd=136.32 ps=136.32
xleak_n    VVDD VSS  VSS  VSS  sky130_fd_pr__nfet_01v8  w=40.32 l=0.30 nf=16  ad=11.6928 as=11.6928 pd=136.32 ps=136.32  $ off branches of 96 held cells
xleak_p    VSS  VVDD VVDD VVDD sky130_fd_pr__pfet_01v8  w=40.32 l=0.30 nf=16  ad=11.6928 as=11.6928 pd=136.32 ps=136.32
.ends stats_row_load

* ------------------------------------------------------------------------------
* Supply and header
* ------------------------------------------------------------------------------

* The row has a macro's header and drivers, and every bench buffer feeds this
* row's drivers alone, as the sequencer's outputs do in the macro bench

VDD     vdd     0  {vsupply}
VBENCH  vbench  0  {vsupply}
VSLEEP  sleep_s 0  0
XBSLEEP sleep_s 0 0 vbench vbench sleep  sky130_fd_sc_hd__buf_1
XHEADER vdd vvdd sleep 0  mobilekey_header

* ------------------------------------------------------------------------------
* Challenge and wordline drivers
* ------------------------------------------------------------------------------

XBLINE0 line0_s 0 0 vbench vbench line0 sky130_fd_sc_hd__buf_1
XBLINE1 line1_s 0 0 vbench vbench line1 sky130_fd_sc_hd__buf_1
XBLINE2 line2_s 0 0 vbench vbench line2 sky130_fd_sc_hd__buf_1
XBLINE3 line3_s 0 0 vbench vbench line3 sky130_fd_sc_hd__buf_1
XBLINE4 line4_s 0 0 vbench vbench line4 sky130_fd_sc_hd__buf_1
XBLINE5 line5_s 0 0 vbench vbench line5 sky130_fd_sc_hd__buf_1
XBLINE6 line6_s 0 0 vbench vbench line6 sky130_fd_sc_hd__buf_1
XBLINE7 line7_s 0 0 vbench vbench line7 sky130_fd_sc_hd__buf_1
XLINE0  line0  cpa0 open_cn0    vdd 0  mobilekey_challenge_driver
XLINE1  line1  cpa1 open_cn1    vdd 0  mobilekey_challenge_driver
XLINE2  line2  cpb0 open_cn2    vdd 0  mobilekey_challenge_driver
XLINE3  line3  cpb1 open_cn3    vdd 0  mobilekey_challenge_driver
XLINE4  line4  open_cp4 cna0    vdd 0  mobilekey_challenge_driver
XLINE5  line5  open_cp5 cna1    vdd 0  mobilekey_challenge_driver
XLINE6  line6  open_cp6 cnb0    vdd 0  mobilekey_challenge_driver
XLINE7  line7  open_cp7 cnb1    vdd 0  mobilekey_challenge_driver
XBSEL   sel_s 0 0 vbench vbench sel  sky130_fd_sc_hd__buf_1
XWL     sel wl vdd 0  mobilekey_wordline_driver

* ------------------------------------------------------------------------------
* Control drivers and row rail
* ------------------------------------------------------------------------------

XBDIS   dis_s   0 0 vbench vbench dis_in   sky130_fd_sc_hd__buf_1
XBPRE   pre_b_s 0 0 vbench vbench pre_b_in sky130_fd_sc_hd__buf_1
XBRAIL  rail_s  0 0 vbench vbench rail_in  sky130_fd_sc_hd__buf_1
XCTLDIS   dis_in   dis        vdd 0  mobilekey_control_driver
XCTLPRE   pre_b_in dis  pre_b vdd 0  mobilekey_precharge_driver
XCTLRAIL  rail_in  rail       vdd 0  mobilekey_control_driver
XRAIL   sel rail vpu vdd vvdd 0  mobilekey_rail_driver
CWVPU   vpu 0  20f

* Drawn wiring of the row's wordline and rail. The other wordline of the tile
* is held low.
XROWWIRE wl 0 vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_row_wiring

* ------------------------------------------------------------------------------
* Row
* ------------------------------------------------------------------------------

* Every cell is its own instance, so each draws its own mismatch. Columns 0 to 7
* and 8 to 15 are scored as two independent 8-bit instances.
XCELL0   bl0   blb0   wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL1   bl1   blb1   wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL2   bl2   blb2   wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL3   bl3   blb3   wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL4   bl4   blb4   wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL5   bl5   blb5   wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL6   bl6   blb6   wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL7   bl7   blb7   wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL8   bl8   blb8   wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL9   bl9   blb9   wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL10  bl10  blb10  wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL11  bl11  blb11  wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL12  bl12  blb12  wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL13  bl13  blb13  wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL14  bl14  blb14  wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired
XCELL15  bl15  blb15  wl vpu cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell_wired

* drawn wiring of the six lumped cells of each column
XWIRE0   bl0   blb0   cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE1   bl1   blb1   cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE2   bl2   blb2   cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE3   bl3   blb3   cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE4   bl4   blb4   cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE5   bl5   blb5   cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE6   bl6   blb6   cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE7   bl7   blb7   cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE8   bl8   blb8   cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE9   bl9   blb9   cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE10  bl10  blb10  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE11  bl11  blb11  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE12  bl12  blb12  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE13  bl13  blb13  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE14  bl14  blb14  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring
XWIRE15  bl15  blb15  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_wiring

* column loads; the unselected tile row holds alternate states
XLOAD0   bl0   blb0   vvdd 0  stats_column_load
XLOAD1   blb1   bl1   vvdd 0  stats_column_load
XLOAD2   bl2   blb2   vvdd 0  stats_column_load
XLOAD3   blb3   bl3   vvdd 0  stats_column_load
XLOAD4   bl4   blb4   vvdd 0  stats_column_load
XLOAD5   blb5   bl5   vvdd 0  stats_column_load
XLOAD6   bl6   blb6   vvdd 0  stats_column_load
XLOAD7   blb7   bl7   vvdd 0  stats_column_load
XLOAD8   bl8   blb8   vvdd 0  stats_column_load
XLOAD9   blb9   bl9   vvdd 0  stats_column_load
XLOAD10  bl10  blb10  vvdd 0  stats_column_load
XLOAD11  blb11  bl11  vvdd 0  stats_column_load
XLOAD12  bl12  blb12  vvdd 0  stats_column_load
XLOAD13  blb13  bl13  vvdd 0  stats_column_load
XLOAD14  bl14  blb14  vvdd 0  stats_column_load
XLOAD15  blb15  bl15  vvdd 0  stats_column_load
XROWLOAD  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  stats_row_load

* precharge and sense amplifier inputs
XPRE0    bl0   blb0   pre_b dis rail vvdd 0  mobilekey_precharge
XPRE1    bl1   blb1   pre_b dis rail vvdd 0  mobilekey_precharge
XPRE2    bl2   blb2   pre_b dis rail vvdd 0  mobilekey_precharge
XPRE3    bl3   blb3   pre_b dis rail vvdd 0  mobilekey_precharge
XPRE4    bl4   blb4   pre_b dis rail vvdd 0  mobilekey_precharge
XPRE5    bl5   blb5   pre_b dis rail vvdd 0  mobilekey_precharge
XPRE6    bl6   blb6   pre_b dis rail vvdd 0  mobilekey_precharge
XPRE7    bl7   blb7   pre_b dis rail vvdd 0  mobilekey_precharge
XPRE8    bl8   blb8   pre_b dis rail vvdd 0  mobilekey_precharge
XPRE9    bl9   blb9   pre_b dis rail vvdd 0  mobilekey_precharge
XPRE10   bl10  blb10  pre_b dis rail vvdd 0  mobilekey_precharge
XPRE11   bl11  blb11  pre_b dis rail vvdd 0  mobilekey_precharge
XPRE12   bl12  blb12  pre_b dis rail vvdd 0  mobilekey_precharge
XPRE13   bl13  blb13  pre_b dis rail vvdd 0  mobilekey_precharge
XPRE14   bl14  blb14  pre_b dis rail vvdd 0  mobilekey_precharge
XPRE15   bl15  blb15  pre_b dis rail vvdd 0  mobilekey_precharge
XSENSE0   bl0   blb0   vvdd 0  stats_sense_input
XSENSE1   bl1   blb1   vvdd 0  stats_sense_input
XSENSE2   bl2   blb2   vvdd 0  stats_sense_input
XSENSE3   bl3   blb3   vvdd 0  stats_sense_input
XSENSE4   bl4   blb4   vvdd 0  stats_sense_input
XSENSE5   bl5   blb5   vvdd 0  stats_sense_input
XSENSE6   bl6   blb6   vvdd 0  stats_sense_input
XSENSE7   bl7   blb7   vvdd 0  stats_sense_input
XSENSE8   bl8   blb8   vvdd 0  stats_sense_input
XSENSE9   bl9   blb9   vvdd 0  stats_sense_input
XSENSE10  bl10  blb10  vvdd 0  stats_sense_input
XSENSE11  bl11  blb11  vvdd 0  stats_sense_input
XSENSE12  bl12  blb12  vvdd 0  stats_sense_input
XSENSE13  bl13  blb13  vvdd 0  stats_sense_input
XSENSE14  bl14  blb14  vvdd 0  stats_sense_input
XSENSE15  bl15  blb15  vvdd 0  stats_sense_input

* wire estimate, 5 fF a bitline
CWBL0    bl0    0  5f
CWBLB0   blb0   0  5f
CWBL1    bl1    0  5f
CWBLB1   blb1   0  5f
CWBL2    bl2    0  5f
CWBLB2   blb2   0  5f
CWBL3    bl3    0  5f
CWBLB3   blb3   0  5f
CWBL4    bl4    0  5f
CWBLB4   blb4   0  5f
CWBL5    bl5    0  5f
CWBLB5   blb5   0  5f
CWBL6    bl6    0  5f
CWBLB6   blb6   0  5f
CWBL7    bl7    0  5f
CWBLB7   blb7   0  5f
CWBL8    bl8    0  5f
CWBLB8   blb8   0  5f
CWBL9    bl9    0  5f
CWBLB9   blb9   0  5f
CWBL10   bl10   0  5f
CWBLB10  blb10  0  5f
CWBL11   bl11   0  5f
CWBLB11  blb11  0  5f
CWBL12   bl12   0  5f
CWBLB12  blb12  0  5f
CWBL13   bl13   0  5f
CWBLB13  blb13  0  5f
CWBL14   bl14   0  5f
CWBLB14  blb14  0  5f
CWBL15   bl15   0  5f
CWBLB15  blb15  0  5f

* ------------------------------------------------------------------------------
* Three conditions on the same mismatch draw
* ------------------------------------------------------------------------------

.control
set filetype=binary

* The stimulus forces time points through the wordline edge and the decision,
* and the step is at most 0.5 ns elsewhere. Reset drops the solver option and
* the save list, so both are given again for every condition.
alterparam vsupply=1.8
reset
option temp=27
option klu
save v(vvdd) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb)
save v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q)
save v(xcell8.qb) v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb)
save v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb) i(vdd)
tran 0.5n 1272n 0 0.5n
write stats_nominal.raw

alterparam vsupply=1.62
reset
option temp=-40
option klu
save v(vvdd) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb)
save v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q)
save v(xcell8.qb) v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb)
save v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb) i(vdd)
tran 0.5n 1272n 0 0.5n
write stats_cold.raw

alterparam vsupply=1.98
reset
option temp=85
option klu
save v(vvdd) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb)
save v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q)
save v(xcell8.qb) v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb)
save v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb) i(vdd)
tran 0.5n 1272n 0 0.5n
write stats_hot.raw
.endc

.end
