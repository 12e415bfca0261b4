* ==============================================================================
* models_fet.spice -- device wrappers in the kit's form, round constants
* ==============================================================================

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
* + deltox = sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {swx_vth*(0.5/l+1)}

.model nshort_model.1 nmos
+ level = 54 version = 4.5
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0

Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8)*(0.02/l+1)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

.model pshort_model.1 pmos
+ level = 54 version = 4.5
.ends sky130_fd_pr__pfet_01v8

.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__nfet_01v8_lvt  d g s b lvt_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*AGAUSS(0,1.0,1)*AGAUSS(0,1.0,1)}
.model lvt_model.1 nmos
+ level = 54 version = 4.5
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__pfet_01v8_hvt  d g s b hvt_model l = {l} w = {w}
+ delvto = {sw_not_in_header*AGAUSS(0,1.0,1)}
.model hvt_model.1 pmos
+ level = 54 version = 4.5
.ends sky130_fd_pr__pfet_01v8_hvt
