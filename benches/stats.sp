mobilekey stats bench: two rows, 25 challenges at three supply and temperature points
* ==============================================================================
* stats.sp -- response statistics of two independent rows
* ==============================================================================

.param vsupply = {vdd}
.include benches/stats_stimulus.inc

* ------------------------------------------------------------------------------
* Sense amplifier input load
* ------------------------------------------------------------------------------

* The input devices of mobilekey_sense_amp with the strobe low. X, Y and the
* PMOS tail sit at VVDD through the reset devices and the on tail stops, so
* they are tied there. The latch behind them loads no bitline and is left out
* to keep the run short.
.subckt stats_sense_input BL BLB VVDD VSS
xtail    TAIL  VSS   VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xin_bl   VVDD  BL    TAIL  VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58
xin_blb  VVDD  BLB   TAIL  VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58
xsink_x  VVDD  VVDD  TAIL  VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_y  VVDD  VVDD  TAIL  VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpin_bl  VVDD  BL    VVDD  VVDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58
xpin_blb VVDD  BLB   VVDD  VVDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58
.ends stats_sense_input

* ------------------------------------------------------------------------------
* Supplies and headers
* ------------------------------------------------------------------------------

* Each row has the header, challenge drivers and control drivers of a macro
* of its own, so every driver carries one macro's load

VDD     vdd     0  {vsupply}
VBENCH  vbench  0  {vsupply}
VSLEEP  sleep_s 0  0
XBSLEEP sleep_s 0 0 vbench vbench sleep  sky130_fd_sc_hd__buf_1
XHEADERA vdd vvdd  sleep 0  mobilekey_header
XHEADERB vdd vvddb sleep 0  mobilekey_header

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
XLINE0A  line0  cpa0        open_cn0    vdd 0  mobilekey_challenge_driver
XLINE0B  line0  cpa0_b      open_cn0_b  vdd 0  mobilekey_challenge_driver
XLINE1A  line1  cpa1        open_cn1    vdd 0  mobilekey_challenge_driver
XLINE1B  line1  cpa1_b      open_cn1_b  vdd 0  mobilekey_challenge_driver
XLINE2A  line2  cpb0        open_cn2    vdd 0  mobilekey_challenge_driver
XLINE2B  line2  cpb0_b      open_cn2_b  vdd 0  mobilekey_challenge_driver
XLINE3A  line3  cpb1        open_cn3    vdd 0  mobilekey_challenge_driver
XLINE3B  line3  cpb1_b      open_cn3_b  vdd 0  mobilekey_challenge_driver
XLINE4A  line4  open_cp4    cna0        vdd 0  mobilekey_challenge_driver
XLINE4B  line4  open_cp4_b  cna0_b      vdd 0  mobilekey_challenge_driver
XLINE5A  line5  open_cp5    cna1        vdd 0  mobilekey_challenge_driver
XLINE5B  line5  open_cp5_b  cna1_b      vdd 0  mobilekey_challenge_driver
XLINE6A  line6  open_cp6    cnb0        vdd 0  mobilekey_challenge_driver
XLINE6B  line6  open_cp6_b  cnb0_b      vdd 0  mobilekey_challenge_driver
XLINE7A  line7  open_cp7    cnb1        vdd 0  mobilekey_challenge_driver
XLINE7B  line7  open_cp7_b  cnb1_b      vdd 0  mobilekey_challenge_driver
XBSEL   sel_s 0 0 vbench vbench sel  sky130_fd_sc_hd__buf_1
XWLA    sel wla vdd 0  mobilekey_wordline_driver
XWLB    sel wlb vdd 0  mobilekey_wordline_driver

* ------------------------------------------------------------------------------
* Control drivers and row rails
* ------------------------------------------------------------------------------

XBDIS   dis_s   0 0 vbench vbench dis_in   sky130_fd_sc_hd__buf_1
XBPRE   pre_b_s 0 0 vbench vbench pre_b_in sky130_fd_sc_hd__buf_1
XBRAIL  rail_s  0 0 vbench vbench rail_in  sky130_fd_sc_hd__buf_1
XCTLDISA  dis_in   dis         vdd 0  mobilekey_control_driver
XCTLPREA  pre_b_in dis   pre_b   vdd 0  mobilekey_precharge_driver
XCTLRAILA rail_in  rail        vdd 0  mobilekey_control_driver
XCTLDISB  dis_in   dis_b       vdd 0  mobilekey_control_driver
XCTLPREB  pre_b_in dis_b pre_b_b vdd 0  mobilekey_precharge_driver
XCTLRAILB rail_in  rail_b      vdd 0  mobilekey_control_driver
XRAILA  sel rail   vpua vdd vvdd  0  mobilekey_rail_driver
XRAILB  sel rail_b vpub vdd vvddb 0  mobilekey_rail_driver
CWVPUA  vpua 0  20f
CWVPUB  vpub 0  20f

* ------------------------------------------------------------------------------
* Row A
* ------------------------------------------------------------------------------

XACELL0  bla0  blba0  wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL1  bla1  blba1  wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL2  bla2  blba2  wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL3  bla3  blba3  wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL4  bla4  blba4  wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL5  bla5  blba5  wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL6  bla6  blba6  wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL7  bla7  blba7  wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL8  bla8  blba8  wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL9  bla9  blba9  wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL10 bla10 blba10 wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL11 bla11 blba11 wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL12 bla12 blba12 wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL13 bla13 blba13 wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL14 bla14 blba14 wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL15 bla15 blba15 wla vpua cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XALOAD0  bla0  blba0  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD1  bla1  blba1  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD2  bla2  blba2  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD3  bla3  blba3  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD4  bla4  blba4  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD5  bla5  blba5  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD6  bla6  blba6  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD7  bla7  blba7  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD8  bla8  blba8  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD9  bla9  blba9  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD10 bla10 blba10 cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD11 bla11 blba11 cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD12 bla12 blba12 cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD13 bla13 blba13 cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD14 bla14 blba14 cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XALOAD15 bla15 blba15 cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XAPRE0   bla0  blba0  pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE1   bla1  blba1  pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE2   bla2  blba2  pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE3   bla3  blba3  pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE4   bla4  blba4  pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE5   bla5  blba5  pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE6   bla6  blba6  pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE7   bla7  blba7  pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE8   bla8  blba8  pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE9   bla9  blba9  pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE10  bla10 blba10 pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE11  bla11 blba11 pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE12  bla12 blba12 pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE13  bla13 blba13 pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE14  bla14 blba14 pre_b dis rail vvdd 0  mobilekey_precharge
XAPRE15  bla15 blba15 pre_b dis rail vvdd 0  mobilekey_precharge
* sense amplifier inputs
XASENSE0   bla0   blba0   vvdd 0  stats_sense_input
XASENSE1   bla1   blba1   vvdd 0  stats_sense_input
XASENSE2   bla2   blba2   vvdd 0  stats_sense_input
XASENSE3   bla3   blba3   vvdd 0  stats_sense_input
XASENSE4   bla4   blba4   vvdd 0  stats_sense_input
XASENSE5   bla5   blba5   vvdd 0  stats_sense_input
XASENSE6   bla6   blba6   vvdd 0  stats_sense_input
XASENSE7   bla7   blba7   vvdd 0  stats_sense_input
XASENSE8   bla8   blba8   vvdd 0  stats_sense_input
XASENSE9   bla9   blba9   vvdd 0  stats_sense_input
XASENSE10  bla10  blba10  vvdd 0  stats_sense_input
XASENSE11  bla11  blba11  vvdd 0  stats_sense_input
XASENSE12  bla12  blba12  vvdd 0  stats_sense_input
XASENSE13  bla13  blba13  vvdd 0  stats_sense_input
XASENSE14  bla14  blba14  vvdd 0  stats_sense_input
XASENSE15  bla15  blba15  vvdd 0  stats_sense_input

* access devices of the unselected tile row, holding alternate states
XAHOLDH0   bla0    0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL0   blba0   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH1   blba1   0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL1   bla1    0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH2   bla2    0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL2   blba2   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH3   blba3   0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL3   bla3    0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH4   bla4    0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL4   blba4   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH5   blba5   0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL5   bla5    0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH6   bla6    0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL6   blba6   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH7   blba7   0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL7   bla7    0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH8   bla8    0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL8   blba8   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH9   blba9   0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL9   bla9    0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH10  bla10   0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL10  blba10  0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH11  blba11  0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL11  bla11   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH12  bla12   0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL12  blba12  0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH13  blba13  0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL13  bla13   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH14  bla14   0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL14  blba14  0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDH15  blba15  0 vvdd 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAHOLDL15  bla15   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate, 5 fF a bitline
CAWBL0    bla0     0  5f
CAWBLB0   blba0     0  5f
CAWBL1    bla1     0  5f
CAWBLB1   blba1     0  5f
CAWBL2    bla2     0  5f
CAWBLB2   blba2     0  5f
CAWBL3    bla3     0  5f
CAWBLB3   blba3     0  5f
CAWBL4    bla4     0  5f
CAWBLB4   blba4     0  5f
CAWBL5    bla5     0  5f
CAWBLB5   blba5     0  5f
CAWBL6    bla6     0  5f
CAWBLB6   blba6     0  5f
CAWBL7    bla7     0  5f
CAWBLB7   blba7     0  5f
CAWBL8    bla8     0  5f
CAWBLB8   blba8     0  5f
CAWBL9    bla9     0  5f
CAWBLB9   blba9     0  5f
CAWBL10   bla10    0  5f
CAWBLB10  blba10    0  5f
CAWBL11   bla11    0  5f
CAWBLB11  blba11    0  5f
CAWBL12   bla12    0  5f
CAWBLB12  blba12    0  5f
CAWBL13   bla13    0  5f
CAWBLB13  blba13    0  5f
CAWBL14   bla14    0  5f
CAWBLB14  blba14    0  5f
CAWBL15   bla15    0  5f
CAWBLB15  blba15    0  5f

* ------------------------------------------------------------------------------
* Row B
* ------------------------------------------------------------------------------

XBCELL0  blb0  blbb0  wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL1  blb1  blbb1  wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL2  blb2  blbb2  wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL3  blb3  blbb3  wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL4  blb4  blbb4  wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL5  blb5  blbb5  wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL6  blb6  blbb6  wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL7  blb7  blbb7  wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL8  blb8  blbb8  wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL9  blb9  blbb9  wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL10 blb10 blbb10 wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL11 blb11 blbb11 wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL12 blb12 blbb12 wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL13 blb13 blbb13 wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL14 blb14 blbb14 wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBCELL15 blb15 blbb15 wlb vpub cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_bitcell
XBLOAD0  blb0  blbb0  cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD1  blb1  blbb1  cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD2  blb2  blbb2  cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD3  blb3  blbb3  cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD4  blb4  blbb4  cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD5  blb5  blbb5  cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD6  blb6  blbb6  cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD7  blb7  blbb7  cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD8  blb8  blbb8  cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD9  blb9  blbb9  cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD10 blb10 blbb10 cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD11 blb11 blbb11 cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD12 blb12 blbb12 cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD13 blb13 blbb13 cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD14 blb14 blbb14 cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBLOAD15 blb15 blbb15 cpa0_b cpa1_b cpb0_b cpb1_b cna0_b cna1_b cnb0_b cnb1_b vvddb 0  mobilekey_column_load
XBPRE0   blb0  blbb0  pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE1   blb1  blbb1  pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE2   blb2  blbb2  pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE3   blb3  blbb3  pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE4   blb4  blbb4  pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE5   blb5  blbb5  pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE6   blb6  blbb6  pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE7   blb7  blbb7  pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE8   blb8  blbb8  pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE9   blb9  blbb9  pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE10  blb10 blbb10 pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE11  blb11 blbb11 pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE12  blb12 blbb12 pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE13  blb13 blbb13 pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE14  blb14 blbb14 pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
XBPRE15  blb15 blbb15 pre_b_b dis_b rail_b vvddb 0  mobilekey_precharge
* sense amplifier inputs
XBSENSE0   blb0   blbb0   vvddb 0  stats_sense_input
XBSENSE1   blb1   blbb1   vvddb 0  stats_sense_input
XBSENSE2   blb2   blbb2   vvddb 0  stats_sense_input
XBSENSE3   blb3   blbb3   vvddb 0  stats_sense_input
XBSENSE4   blb4   blbb4   vvddb 0  stats_sense_input
XBSENSE5   blb5   blbb5   vvddb 0  stats_sense_input
XBSENSE6   blb6   blbb6   vvddb 0  stats_sense_input
XBSENSE7   blb7   blbb7   vvddb 0  stats_sense_input
XBSENSE8   blb8   blbb8   vvddb 0  stats_sense_input
XBSENSE9   blb9   blbb9   vvddb 0  stats_sense_input
XBSENSE10  blb10  blbb10  vvddb 0  stats_sense_input
XBSENSE11  blb11  blbb11  vvddb 0  stats_sense_input
XBSENSE12  blb12  blbb12  vvddb 0  stats_sense_input
XBSENSE13  blb13  blbb13  vvddb 0  stats_sense_input
XBSENSE14  blb14  blbb14  vvddb 0  stats_sense_input
XBSENSE15  blb15  blbb15  vvddb 0  stats_sense_input

* access devices of the unselected tile row, holding alternate states
XBHOLDH0   blb0    0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL0   blbb0   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH1   blbb1   0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL1   blb1    0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH2   blb2    0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL2   blbb2   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH3   blbb3   0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL3   blb3    0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH4   blb4    0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL4   blbb4   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH5   blbb5   0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL5   blb5    0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH6   blb6    0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL6   blbb6   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH7   blbb7   0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL7   blb7    0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH8   blb8    0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL8   blbb8   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH9   blbb9   0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL9   blb9    0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH10  blb10   0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL10  blbb10  0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH11  blbb11  0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL11  blb11   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH12  blb12   0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL12  blbb12  0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH13  blbb13  0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL13  blb13   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH14  blb14   0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL14  blbb14  0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDH15  blbb15  0 vvddb 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBHOLDL15  blb15   0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate, 5 fF a bitline
CBWBL0    blb0     0  5f
CBWBLB0   blbb0     0  5f
CBWBL1    blb1     0  5f
CBWBLB1   blbb1     0  5f
CBWBL2    blb2     0  5f
CBWBLB2   blbb2     0  5f
CBWBL3    blb3     0  5f
CBWBLB3   blbb3     0  5f
CBWBL4    blb4     0  5f
CBWBLB4   blbb4     0  5f
CBWBL5    blb5     0  5f
CBWBLB5   blbb5     0  5f
CBWBL6    blb6     0  5f
CBWBLB6   blbb6     0  5f
CBWBL7    blb7     0  5f
CBWBLB7   blbb7     0  5f
CBWBL8    blb8     0  5f
CBWBLB8   blbb8     0  5f
CBWBL9    blb9     0  5f
CBWBLB9   blbb9     0  5f
CBWBL10   blb10    0  5f
CBWBLB10  blbb10    0  5f
CBWBL11   blb11    0  5f
CBWBLB11  blbb11    0  5f
CBWBL12   blb12    0  5f
CBWBLB12  blbb12    0  5f
CBWBL13   blb13    0  5f
CBWBLB13  blbb13    0  5f
CBWBL14   blb14    0  5f
CBWBLB14  blbb14    0  5f
CBWBL15   blb15    0  5f
CBWBLB15  blbb15    0  5f

* ------------------------------------------------------------------------------
* Three conditions on the same mismatch draw
* ------------------------------------------------------------------------------

.control
set filetype=binary

* Reset drops the solver option and the save list, so both are given again
* for every condition
alterparam vsupply=1.8
reset
option temp=27
option klu
save v(vvdd) v(xacell0.q) v(xacell0.qb) v(xacell1.q) v(xacell1.qb) v(xacell2.q) v(xacell2.qb) v(xacell3.q)
save v(xacell3.qb) v(xacell4.q) v(xacell4.qb) v(xacell5.q) v(xacell5.qb) v(xacell6.q) v(xacell6.qb) v(xacell7.q)
save v(xacell7.qb) v(xacell8.q) v(xacell8.qb) v(xacell9.q) v(xacell9.qb) v(xacell10.q) v(xacell10.qb) v(xacell11.q)
save v(xacell11.qb) v(xacell12.q) v(xacell12.qb) v(xacell13.q) v(xacell13.qb) v(xacell14.q) v(xacell14.qb) v(xacell15.q)
save v(xacell15.qb) v(xbcell0.q) v(xbcell0.qb) v(xbcell1.q) v(xbcell1.qb) v(xbcell2.q) v(xbcell2.qb) v(xbcell3.q)
save v(xbcell3.qb) v(xbcell4.q) v(xbcell4.qb) v(xbcell5.q) v(xbcell5.qb) v(xbcell6.q) v(xbcell6.qb) v(xbcell7.q)
save v(xbcell7.qb) v(xbcell8.q) v(xbcell8.qb) v(xbcell9.q) v(xbcell9.qb) v(xbcell10.q) v(xbcell10.qb) v(xbcell11.q)
save v(xbcell11.qb) v(xbcell12.q) v(xbcell12.qb) v(xbcell13.q) v(xbcell13.qb) v(xbcell14.q) v(xbcell14.qb) v(xbcell15.q)
save v(xbcell15.qb) i(vdd)
tran 0.5n 1272n 0 0.5n
write stats_nominal.raw

alterparam vsupply=1.62
reset
option temp=-40
option klu
save v(vvdd) v(xacell0.q) v(xacell0.qb) v(xacell1.q) v(xacell1.qb) v(xacell2.q) v(xacell2.qb) v(xacell3.q)
save v(xacell3.qb) v(xacell4.q) v(xacell4.qb) v(xacell5.q) v(xacell5.qb) v(xacell6.q) v(xacell6.qb) v(xacell7.q)
save v(xacell7.qb) v(xacell8.q) v(xacell8.qb) v(xacell9.q) v(xacell9.qb) v(xacell10.q) v(xacell10.qb) v(xacell11.q)
save v(xacell11.qb) v(xacell12.q) v(xacell12.qb) v(xacell13.q) v(xacell13.qb) v(xacell14.q) v(xacell14.qb) v(xacell15.q)
save v(xacell15.qb) v(xbcell0.q) v(xbcell0.qb) v(xbcell1.q) v(xbcell1.qb) v(xbcell2.q) v(xbcell2.qb) v(xbcell3.q)
save v(xbcell3.qb) v(xbcell4.q) v(xbcell4.qb) v(xbcell5.q) v(xbcell5.qb) v(xbcell6.q) v(xbcell6.qb) v(xbcell7.q)
save v(xbcell7.qb) v(xbcell8.q) v(xbcell8.qb) v(xbcell9.q) v(xbcell9.qb) v(xbcell10.q) v(xbcell10.qb) v(xbcell11.q)
save v(xbcell11.qb) v(xbcell12.q) v(xbcell12.qb) v(xbcell13.q) v(xbcell13.qb) v(xbcell14.q) v(xbcell14.qb) v(xbcell15.q)
save v(xbcell15.qb) i(vdd)
tran 0.5n 1272n 0 0.5n
write stats_cold.raw

alterparam vsupply=1.98
reset
option temp=85
option klu
save v(vvdd) v(xacell0.q) v(xacell0.qb) v(xacell1.q) v(xacell1.qb) v(xacell2.q) v(xacell2.qb) v(xacell3.q)
save v(xacell3.qb) v(xacell4.q) v(xacell4.qb) v(xacell5.q) v(xacell5.qb) v(xacell6.q) v(xacell6.qb) v(xacell7.q)
save v(xacell7.qb) v(xacell8.q) v(xacell8.qb) v(xacell9.q) v(xacell9.qb) v(xacell10.q) v(xacell10.qb) v(xacell11.q)
save v(xacell11.qb) v(xacell12.q) v(xacell12.qb) v(xacell13.q) v(xacell13.qb) v(xacell14.q) v(xacell14.qb) v(xacell15.q)
save v(xacell15.qb) v(xbcell0.q) v(xbcell0.qb) v(xbcell1.q) v(xbcell1.qb) v(xbcell2.q) v(xbcell2.qb) v(xbcell3.q)
save v(xbcell3.qb) v(xbcell4.q) v(xbcell4.qb) v(xbcell5.q) v(xbcell5.qb) v(xbcell6.q) v(xbcell6.qb) v(xbcell7.q)
save v(xbcell7.qb) v(xbcell8.q) v(xbcell8.qb) v(xbcell9.q) v(xbcell9.qb) v(xbcell10.q) v(xbcell10.qb) v(xbcell11.q)
save v(xbcell11.qb) v(xbcell12.q) v(xbcell12.qb) v(xbcell13.q) v(xbcell13.qb) v(xbcell14.q) v(xbcell14.qb) v(xbcell15.q)
save v(xbcell15.qb) i(vdd)
tran 0.5n 1272n 0 0.5n
write stats_hot.raw
.endc

.end
