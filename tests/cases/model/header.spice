* ==============================================================================
* header.spice -- bench header pointing at the case kit files
* ==============================================================================

.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=2
.include CASES/models_global.spice
.include CASES/models_fet.spice
.option seed=1
.temp 27
.param vdd=1.8
