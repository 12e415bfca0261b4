* ==============================================================================
* mobilekey_row_wiring.spice -- drawn wiring of one lumped row
* ==============================================================================

.subckt mobilekey_row_wiring WL WLPAIR VPU CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD VSS

* A row of 16 cells is eight drawn tiles. Values are those printed by
* layout/wire_estimates.py from the extracted tile of run L4, with couplings
* under 0.5 fF folded into the capacitance to VSS. The two wordlines of a tile
* run side by side, so each row of the pair carries half of their coupling.

* row rail
CWVPUPA0   VPU   CPA0   2.59f
CWVPUPA1   VPU   CPA1   2.57f
CWVPUPB0   VPU   CPB0   2.58f
CWVPUPB1   VPU   CPB1   2.61f
CWVPUDD    VPU   VVDD   14.22f
CWVPUSS    VPU   VSS    62.20f

* wordline
CWWLNA0    WL    CNA0   2.59f
CWWLNA1    WL    CNA1   1.23f
CWWLNB0    WL    CNB0   2.54f
CWWLNB1    WL    CNB1   1.26f
CWWLDD     WL    VVDD   0.68f
CWWLPAIR   WL    WLPAIR 12.180f
CWWLSS     WL    VSS    47.97f

.ends mobilekey_row_wiring
