* ==============================================================================
* mobilekey_sense_amp.spice -- rail-to-rail StrongARM sense amplifier
* ==============================================================================

.subckt mobilekey_sense_amp BL BLB SAE ISO Q VVDD VDD VSS

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* strobe inverter
xsae_p   SAEB  SAE   VVDD  VVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsae_n   SAEB  SAE   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS input pair and tail
* L = 0.5 lowers the pair's mismatch for a gate load that the bitlines carry
* (24 fF each in all, run D7). The amplifier's input offset is still 15 to
* 18 mV sigma near a VVDD common mode (failure note 12), far below the 1.6 V
* between the bitlines of a read at the strobe at ss_cold (run DB5).
xtail    TAIL  SAE   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xin_bl   X     BL    TAIL  VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58
xin_blb  Y     BLB   TAIL  VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58

* common-mode sinks
* Below the NMOS threshold only these discharge X and Y. They must stay
* stronger than the lvt PMOS pair at ff_hot, where L = 2 left X and Y high
* and the latch undecided, yet weak against the NMOS pair.
xsink_x  X     VVDD  TAIL  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_y  Y     VVDD  TAIL  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS input pair and tail
* The pair is lvt because standard PMOS and NMOS pairs are both nearly off
* near 0.7 V common mode at ss_cold, which gave wrong results at 100 mV.
* The device on the lower input injects more current into its own node and
* slows that side, so the pair adds to the NMOS pair. S and R cut the tail
* once the latch has decided, because the pair would otherwise draw current
* for the rest of the strobe.
xptail   PT1   SAEB  VVDD  VVDD  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpstop_s PT2   S     PT1   VVDD  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpstop_r PTAIL R     PT2   VVDD  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpin_bl  X     BL    PTAIL VVDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58
xpin_blb Y     BLB   PTAIL VVDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58

* cross-coupled pair
* L = 0.3 doubles the gate area of a minimum-length device, which cuts its
* mismatch by about 30 %
xlat_nx  SN    RN    X     VSS   sky130_fd_pr__nfet_01v8 w=1.5  l=0.3  ad=0.435  as=0.435  pd=3.58 ps=3.58
xlat_ny  RN    SN    Y     VSS   sky130_fd_pr__nfet_01v8 w=1.5  l=0.3  ad=0.435  as=0.435  pd=3.58 ps=3.58
xlat_px  SN    RN    VVDD  VVDD  sky130_fd_pr__pfet_01v8 w=1    l=0.3  ad=0.29   as=0.29   pd=2.58 ps=2.58
xlat_py  RN    SN    VVDD  VVDD  sky130_fd_pr__pfet_01v8 w=1    l=0.3  ad=0.29   as=0.29   pd=2.58 ps=2.58

* reset
xrst_sn  SN    SAE   VVDD  VVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst_rn  RN    SAE   VVDD  VVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst_x   X     SAE   VVDD  VVDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_y   Y     SAE   VVDD  VVDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output buffers and SR latch
* ------------------------------------------------------------------------------

* SN and RN see one inverter each. A latch gate there loads the two sides
* unequally by its held state and decided mid-range inputs toward that state.
xbuf_sp  S     SN    VVDD  VVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_sn  S     SN    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_rp  R     RN    VVDD  VVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_rn  R     RN    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR latch
xsr_pq   PQ    R     VVDD  VVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_pq2  QL    QLB   PQ    VVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_nq   QL    R     VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr_nq2  QL    QLB   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr_pb   PB    S     VVDD  VVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_pb2  QLB   QL    PB    VVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_nb   QLB   S     VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr_nb2  QLB   QL    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output isolation on VDD
* ------------------------------------------------------------------------------

* Q = NOR(ISO, QLB). With ISO high the hvt device at VDD is off and the
* NMOS holds Q low, so a floating QLB draws no current. L = 0.35 cuts
* its leakage at ff_hot.
xiso_p   ISOP  ISO   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiso_pq  Q     QLB   ISOP  VDD   sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiso_n   Q     ISO   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiso_nq  Q     QLB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends mobilekey_sense_amp
