* ==============================================================================
* mobilekey_precharge_driver.spice -- PRE_B buffer on VDD, held off by DIS
* ==============================================================================

* OUT = IN or DIS. The precharge turns on only once the discharge gates have
* fallen through the NOR threshold, so PRE_B and DIS may switch on the same
* clock edge without the precharge devices driving into the discharge clamp.

.subckt mobilekey_precharge_driver IN DIS OUT VDD VSS

* ------------------------------------------------------------------------------
* Input stage, MID = NOR(IN, DIS)
* ------------------------------------------------------------------------------

* Series PMOS at twice the control driver's input width, so MID rises as fast
* as there; hvt for power-down leakage. DIS arrives last, so it takes the
* device next to MID.
xin_pa  STK  IN   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xin_pd  MID  DIS  STK VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xin_na  MID  IN   VSS VSS sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xin_nd  MID  DIS  VSS VSS sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* As the control driver's: 32 precharge and 16 equalizer gates with their
* wire, edges under 1 ns at ss_cold
xout_p  OUT  MID  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6.0  l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xout_n  OUT  MID  VSS VSS sky130_fd_pr__nfet_01v8     w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

.ends mobilekey_precharge_driver
