* ==============================================================================
* mobilekey_header.spice -- VVDD power-gate header and its gate driver
* ==============================================================================

.subckt mobilekey_header VDD VVDD SLEEP VSS

* ------------------------------------------------------------------------------
* Gate driver
* ------------------------------------------------------------------------------

* input inverter
xin_p    SLEEP_B SLEEP   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ hvt, off through power-down
xin_n    SLEEP_B SLEEP   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* gate stage
* The long pull-down sets the gate slew. Once the header conducts, its
* gate-drain capacitance holds GATE on a Miller plateau while VVDD ramps,
* so the inrush stays under 1 mA without any bias current.
xgate_p  GATE    SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ header off about 2 ns after SLEEP
xgate_n  GATE    SLEEP_B VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slew limit, wake about 28 ns at ss_cold

* ------------------------------------------------------------------------------
* Header and decoupling
* ------------------------------------------------------------------------------

* 64 fingers of 5 um. The droop at 2 mA reaches 62 mV at FF, 1.62 V, 85 C
* (run X1), inside the 70 mV that release allows.
xheader  VVDD    GATE    VDD VDD sky130_fd_pr__pfet_01v8_hvt w=320  l=0.15 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14  $ droop under 50 mV at 2 mA

* Only edge decoupling is placed, because every picofarad on VVDD costs
* about 3 pJ at each wake. The header width holds the droop instead.
xdecap   VSS     VVDD    sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 0.2 pF

.ends mobilekey_header
