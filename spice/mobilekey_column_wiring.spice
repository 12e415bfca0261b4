* ==============================================================================
* mobilekey_column_wiring.spice -- drawn wiring of six lumped cells
* ==============================================================================

.subckt mobilekey_column_wiring BL BLB CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD VSS

* Six cells of a column are 1.5 drawn tiles, and their bitlines run three
* tiles' height. Values are those printed by layout/wire_estimates.py from the
* extracted tile of run L4. Couplings under 0.5 fF between two lines are
* folded into each line's capacitance to VSS, and the couplings to the row
* lines VPU and WL sit in the array's row estimates.

* pull-up challenge lines
CWPA0PA1   CPA0  CPA1  4.63f
CWPA0PB0   CPA0  CPB0  11.30f
CWPA0PB1   CPA0  CPB1  0.55f
CWPA0DD    CPA0  VVDD  6.74f
CWPA0SS    CPA0  VSS   14.18f
CWPA1PB0   CPA1  CPB0  11.30f
CWPA1PB1   CPA1  CPB1  11.56f
CWPA1DD    CPA1  VVDD  2.38f
CWPA1SS    CPA1  VSS   2.80f
CWPB0PB1   CPB0  CPB1  4.60f
CWPB0DD    CPB0  VVDD  6.73f
CWPB0SS    CPB0  VSS   3.41f
CWPB1DD    CPB1  VVDD  2.39f
CWPB1SS    CPB1  VSS   13.52f

* pull-down challenge lines
CWNA0NA1   CNA0  CNA1  4.81f
CWNA0NB0   CNA0  CNB0  11.32f
CWNA0NB1   CNA0  CNB1  0.59f
CWNA0PA1   CNA0  CPA1  4.18f
CWNA0DD    CNA0  VVDD  0.54f
CWNA0SS    CNA0  VSS   14.10f
CWNA1NB0   CNA1  CNB0  11.31f
CWNA1NB1   CNA1  CNB1  11.53f
CWNA1DD    CNA1  VVDD  0.52f
CWNA1SS    CNA1  VSS   8.46f
CWNB0NB1   CNB0  CNB1  4.74f
CWNB0PB1   CNB0  CPB1  4.18f
CWNB0DD    CNB0  VVDD  0.53f
CWNB0SS    CNB0  VSS   4.24f
CWNB1DD    CNB1  VVDD  0.52f
CWNB1SS    CNB1  VSS   19.17f

* gated supply
CWDDSS     VVDD  VSS   144.18f

* bitlines
CWBLDD     BL    VVDD  2.65f
CWBLSS     BL    VSS   12.39f
CWBLBDD    BLB   VVDD  2.65f
CWBLBSS    BLB   VSS   12.39f

.ends mobilekey_column_wiring
