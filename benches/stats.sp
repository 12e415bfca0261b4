mobilekey stats bench: two rows, 25 challenges at three supply and temperature points
* ==============================================================================
* stats.sp -- response statistics of two independent rows
* ==============================================================================

.param vsupply = {vdd}
.include benches/stats_stimulus.inc

* ------------------------------------------------------------------------------
* Supplies and header
* ------------------------------------------------------------------------------

VDD     vdd     0  {vsupply}
VBENCH  vbench  0  {vsupply}
VSLEEP  sleep_s 0  0
VSEL    sel_s   0  pwl(0 0 5n 0 5.1n {vsupply})
XBSLEEP sleep_s 0 0 vbench vbench sleep  sky130_fd_sc_hd__buf_1
XHEADER vdd vvdd sleep 0  mobilekey_header

* ------------------------------------------------------------------------------
* Challenge, wordline and discharge drivers
* ------------------------------------------------------------------------------

XBLINE0 line0_s 0 0 vbench vbench line0 sky130_fd_sc_hd__buf_1
XBLINE1 line1_s 0 0 vbench vbench line1 sky130_fd_sc_hd__buf_1
XBLINE2 line2_s 0 0 vbench vbench line2 sky130_fd_sc_hd__buf_1
XBLINE3 line3_s 0 0 vbench vbench line3 sky130_fd_sc_hd__buf_1
XBLINE4 line4_s 0 0 vbench vbench line4 sky130_fd_sc_hd__buf_1
XBLINE5 line5_s 0 0 vbench vbench line5 sky130_fd_sc_hd__buf_1
XBLINE6 line6_s 0 0 vbench vbench line6 sky130_fd_sc_hd__buf_1
XBLINE7 line7_s 0 0 vbench vbench line7 sky130_fd_sc_hd__buf_1
XLINE0  line0 cpa0 open_cn0 vdd 0  mobilekey_challenge_driver
XLINE1  line1 cpa1 open_cn1 vdd 0  mobilekey_challenge_driver
XLINE2  line2 cpb0 open_cn2 vdd 0  mobilekey_challenge_driver
XLINE3  line3 cpb1 open_cn3 vdd 0  mobilekey_challenge_driver
XLINE4  line4 open_cp4 cna0 vdd 0  mobilekey_challenge_driver
XLINE5  line5 open_cp5 cna1 vdd 0  mobilekey_challenge_driver
XLINE6  line6 open_cp6 cnb0 vdd 0  mobilekey_challenge_driver
XLINE7  line7 open_cp7 cnb1 vdd 0  mobilekey_challenge_driver
XBSEL   sel_s 0 0 vbench vbench sel  sky130_fd_sc_hd__buf_1
XWLA    sel wla vdd 0  mobilekey_wordline_driver
XWLB    sel wlb vdd 0  mobilekey_wordline_driver
XBDIS   dis_s 0 0 vbench vbench dis  sky130_fd_sc_hd__buf_8
VPRE    pre_b 0 {vsupply}

* ------------------------------------------------------------------------------
* Row A
* ------------------------------------------------------------------------------

XACELL0  bla0  blba0  wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL1  bla1  blba1  wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL2  bla2  blba2  wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL3  bla3  blba3  wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL4  bla4  blba4  wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL5  bla5  blba5  wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL6  bla6  blba6  wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL7  bla7  blba7  wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL8  bla8  blba8  wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL9  bla9  blba9  wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL10 bla10 blba10 wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL11 bla11 blba11 wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL12 bla12 blba12 wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL13 bla13 blba13 wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL14 bla14 blba14 wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XACELL15 bla15 blba15 wla vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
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
XAPRE0   bla0  blba0  pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE1   bla1  blba1  pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE2   bla2  blba2  pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE3   bla3  blba3  pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE4   bla4  blba4  pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE5   bla5  blba5  pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE6   bla6  blba6  pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE7   bla7  blba7  pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE8   bla8  blba8  pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE9   bla9  blba9  pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE10  bla10 blba10 pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE11  bla11 blba11 pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE12  bla12 blba12 pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE13  bla13 blba13 pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE14  bla14 blba14 pre_b dis 0 vvdd 0  mobilekey_precharge
XAPRE15  bla15 blba15 pre_b dis 0 vvdd 0  mobilekey_precharge
* Sense-amplifier inputs and bitline wire, estimated
CABL0   bla0   0  12f
CABLB0  blba0  0  12f
CABL1   bla1   0  12f
CABLB1  blba1  0  12f
CABL2   bla2   0  12f
CABLB2  blba2  0  12f
CABL3   bla3   0  12f
CABLB3  blba3  0  12f
CABL4   bla4   0  12f
CABLB4  blba4  0  12f
CABL5   bla5   0  12f
CABLB5  blba5  0  12f
CABL6   bla6   0  12f
CABLB6  blba6  0  12f
CABL7   bla7   0  12f
CABLB7  blba7  0  12f
CABL8   bla8   0  12f
CABLB8  blba8  0  12f
CABL9   bla9   0  12f
CABLB9  blba9  0  12f
CABL10  bla10  0  12f
CABLB10 blba10 0  12f
CABL11  bla11  0  12f
CABLB11 blba11 0  12f
CABL12  bla12  0  12f
CABLB12 blba12 0  12f
CABL13  bla13  0  12f
CABLB13 blba13 0  12f
CABL14  bla14  0  12f
CABLB14 blba14 0  12f
CABL15  bla15  0  12f
CABLB15 blba15 0  12f

* ------------------------------------------------------------------------------
* Row B
* ------------------------------------------------------------------------------

XBCELL0  blb0  blbb0  wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL1  blb1  blbb1  wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL2  blb2  blbb2  wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL3  blb3  blbb3  wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL4  blb4  blbb4  wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL5  blb5  blbb5  wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL6  blb6  blbb6  wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL7  blb7  blbb7  wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL8  blb8  blbb8  wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL9  blb9  blbb9  wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL10 blb10 blbb10 wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL11 blb11 blbb11 wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL12 blb12 blbb12 wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL13 blb13 blbb13 wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL14 blb14 blbb14 wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBCELL15 blb15 blbb15 wlb vvdd cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_bitcell
XBLOAD0  blb0  blbb0  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD1  blb1  blbb1  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD2  blb2  blbb2  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD3  blb3  blbb3  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD4  blb4  blbb4  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD5  blb5  blbb5  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD6  blb6  blbb6  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD7  blb7  blbb7  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD8  blb8  blbb8  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD9  blb9  blbb9  cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD10 blb10 blbb10 cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD11 blb11 blbb11 cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD12 blb12 blbb12 cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD13 blb13 blbb13 cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD14 blb14 blbb14 cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBLOAD15 blb15 blbb15 cpa0 cpa1 cpb0 cpb1 cna0 cna1 cnb0 cnb1 vvdd 0  mobilekey_column_load
XBPRE0   blb0  blbb0  pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE1   blb1  blbb1  pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE2   blb2  blbb2  pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE3   blb3  blbb3  pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE4   blb4  blbb4  pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE5   blb5  blbb5  pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE6   blb6  blbb6  pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE7   blb7  blbb7  pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE8   blb8  blbb8  pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE9   blb9  blbb9  pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE10  blb10 blbb10 pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE11  blb11 blbb11 pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE12  blb12 blbb12 pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE13  blb13 blbb13 pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE14  blb14 blbb14 pre_b dis 0 vvdd 0  mobilekey_precharge
XBPRE15  blb15 blbb15 pre_b dis 0 vvdd 0  mobilekey_precharge
* Sense-amplifier inputs and bitline wire, estimated
CBBL0   blb0   0  12f
CBBLB0  blbb0  0  12f
CBBL1   blb1   0  12f
CBBLB1  blbb1  0  12f
CBBL2   blb2   0  12f
CBBLB2  blbb2  0  12f
CBBL3   blb3   0  12f
CBBLB3  blbb3  0  12f
CBBL4   blb4   0  12f
CBBLB4  blbb4  0  12f
CBBL5   blb5   0  12f
CBBLB5  blbb5  0  12f
CBBL6   blb6   0  12f
CBBLB6  blbb6  0  12f
CBBL7   blb7   0  12f
CBBLB7  blbb7  0  12f
CBBL8   blb8   0  12f
CBBLB8  blbb8  0  12f
CBBL9   blb9   0  12f
CBBLB9  blbb9  0  12f
CBBL10  blb10  0  12f
CBBLB10 blbb10 0  12f
CBBL11  blb11  0  12f
CBBLB11 blbb11 0  12f
CBBL12  blb12  0  12f
CBBLB12 blbb12 0  12f
CBBL13  blb13  0  12f
CBBLB13 blbb13 0  12f
CBBL14  blb14  0  12f
CBBLB14 blbb14 0  12f
CBBL15  blb15  0  12f
CBBLB15 blbb15 0  12f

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
save v(xbcell15.qb)
tran 0.5n 1022n 0 0.5n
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
save v(xbcell15.qb)
tran 0.5n 1022n 0 0.5n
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
save v(xbcell15.qb)
tran 0.5n 1022n 0 0.5n
write stats_hot.raw
.endc

.end
