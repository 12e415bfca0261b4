mobilekey precharge and discharge testbench

* ==============================================================================
* precharge.sp -- bitline precharge, discharge and clamp
* ==============================================================================

* ------------------------------------------------------------------------------
* Control drivers
* ------------------------------------------------------------------------------

vbuf    vbuf  0 {vdd}
vvvdd   vvdd  0 {vdd}
vsavdd  vsa   0 {vdd}
vpre    prein 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 22n 0 22.1n {vdd})
vdis    disin 0 pwl(0 0 24n 0 24.1n {vdd} 44n {vdd} 44.1n 0 46n 0 46.1n {vdd})
xprebuf prein 0 0 vbuf vbuf pre_b sky130_fd_sc_hd__buf_4
xdisbuf disin 0 0 vbuf vbuf dis   sky130_fd_sc_hd__buf_4
xsaebuf 0     0 0 vbuf vbuf sae   sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------

* Each bitline carries 20 fF (cell junctions and wire estimate) and its
* sense amplifier in reset. The clamp current stands for the pull-up
* branches of the selected cell during the second half of reset.

xpre0  bl0 blb0 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa0   bl0 blb0 sae vbuf q0 vsa vbuf 0 mobilekey_sense_amp
cbl0   bl0  0 20f
cblb0  blb0 0 20f
cq0    q0   0 10f
ibl0   0 bl0  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb0  0 blb0 pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)

xpre1  bl1 blb1 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa1   bl1 blb1 sae vbuf q1 vsa vbuf 0 mobilekey_sense_amp
cbl1   bl1  0 20f
cblb1  blb1 0 20f
cq1    q1   0 10f
ibl1   0 bl1  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb1  0 blb1 pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)

xpre2  bl2 blb2 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa2   bl2 blb2 sae vbuf q2 vsa vbuf 0 mobilekey_sense_amp
cbl2   bl2  0 20f
cblb2  blb2 0 20f
cq2    q2   0 10f
ibl2   0 bl2  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb2  0 blb2 pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)

xpre3  bl3 blb3 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa3   bl3 blb3 sae vbuf q3 vsa vbuf 0 mobilekey_sense_amp
cbl3   bl3  0 20f
cblb3  blb3 0 20f
cq3    q3   0 10f
ibl3   0 bl3  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb3  0 blb3 pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)

xpre4  bl4 blb4 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa4   bl4 blb4 sae vbuf q4 vsa vbuf 0 mobilekey_sense_amp
cbl4   bl4  0 20f
cblb4  blb4 0 20f
cq4    q4   0 10f
ibl4   0 bl4  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb4  0 blb4 pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)

xpre5  bl5 blb5 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa5   bl5 blb5 sae vbuf q5 vsa vbuf 0 mobilekey_sense_amp
cbl5   bl5  0 20f
cblb5  blb5 0 20f
cq5    q5   0 10f
ibl5   0 bl5  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb5  0 blb5 pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)

xpre6  bl6 blb6 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa6   bl6 blb6 sae vbuf q6 vsa vbuf 0 mobilekey_sense_amp
cbl6   bl6  0 20f
cblb6  blb6 0 20f
cq6    q6   0 10f
ibl6   0 bl6  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb6  0 blb6 pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)

xpre7  bl7 blb7 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa7   bl7 blb7 sae vbuf q7 vsa vbuf 0 mobilekey_sense_amp
cbl7   bl7  0 20f
cblb7  blb7 0 20f
cq7    q7   0 10f
ibl7   0 bl7  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb7  0 blb7 pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)

xpre8  bl8 blb8 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa8   bl8 blb8 sae vbuf q8 vsa vbuf 0 mobilekey_sense_amp
cbl8   bl8  0 20f
cblb8  blb8 0 20f
cq8    q8   0 10f
ibl8   0 bl8  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb8  0 blb8 pwl(0 0 34n 0 35n 24u 44n 24u 44.5n 0)

xpre9  bl9 blb9 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa9   bl9 blb9 sae vbuf q9 vsa vbuf 0 mobilekey_sense_amp
cbl9   bl9  0 20f
cblb9  blb9 0 20f
cq9    q9   0 10f
ibl9   0 bl9  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb9  0 blb9 pwl(0 0 34n 0 35n 24u 44n 24u 44.5n 0)

xpre10  bl10 blb10 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa10   bl10 blb10 sae vbuf q10 vsa vbuf 0 mobilekey_sense_amp
cbl10   bl10  0 20f
cblb10  blb10 0 20f
cq10    q10   0 10f
ibl10   0 bl10  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb10  0 blb10 pwl(0 0 34n 0 35n 24u 44n 24u 44.5n 0)

xpre11  bl11 blb11 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa11   bl11 blb11 sae vbuf q11 vsa vbuf 0 mobilekey_sense_amp
cbl11   bl11  0 20f
cblb11  blb11 0 20f
cq11    q11   0 10f
ibl11   0 bl11  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb11  0 blb11 pwl(0 0 34n 0 35n 24u 44n 24u 44.5n 0)

xpre12  bl12 blb12 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa12   bl12 blb12 sae vbuf q12 vsa vbuf 0 mobilekey_sense_amp
cbl12   bl12  0 20f
cblb12  blb12 0 20f
cq12    q12   0 10f
ibl12   0 bl12  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb12  0 blb12 pwl(0 0 34n 0 35n 0u 44n 0u 44.5n 0)

xpre13  bl13 blb13 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa13   bl13 blb13 sae vbuf q13 vsa vbuf 0 mobilekey_sense_amp
cbl13   bl13  0 20f
cblb13  blb13 0 20f
cq13    q13   0 10f
ibl13   0 bl13  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb13  0 blb13 pwl(0 0 34n 0 35n 0u 44n 0u 44.5n 0)

xpre14  bl14 blb14 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa14   bl14 blb14 sae vbuf q14 vsa vbuf 0 mobilekey_sense_amp
cbl14   bl14  0 20f
cblb14  blb14 0 20f
cq14    q14   0 10f
ibl14   0 bl14  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb14  0 blb14 pwl(0 0 34n 0 35n 0u 44n 0u 44.5n 0)

xpre15  bl15 blb15 pre_b dis 0 vvdd 0 mobilekey_precharge
xsa15   bl15 blb15 sae vbuf q15 vsa vbuf 0 mobilekey_sense_amp
cbl15   bl15  0 20f
cblb15  blb15 0 20f
cq15    q15   0 10f
ibl15   0 bl15  pwl(0 0 34n 0 35n 30u 44n 30u 44.5n 0)
iblb15  0 blb15 pwl(0 0 34n 0 35n 0u 44n 0u 44.5n 0)

.ic v(bl0)=0 v(blb0)={vdd} v(bl1)=0 v(blb1)={vdd} v(bl2)=0 v(blb2)={vdd} v(bl3)=0 v(blb3)={vdd}
+ v(bl4)={vdd} v(blb4)=0 v(bl5)={vdd} v(blb5)=0 v(bl6)={vdd} v(blb6)=0 v(bl7)={vdd} v(blb7)=0
+ v(bl8)=0 v(blb8)=0 v(bl9)=0 v(blb9)=0 v(bl10)=0 v(blb10)=0 v(bl11)=0 v(blb11)=0
+ v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd} v(bl15)={vdd} v(blb15)={vdd}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
tran 10p 80n

meas tran vddv find v(vvdd) at=1n
let pre_error = 0
let pre_diff = 0
let pre_time = 0
let dis_level = 0
let clamp_level = 0
let clamp_equal = 0
let clamp_skew = 0
let clamp_open = 0
let c = 0
while c lt 16
  meas tran vb  find v(bl$&c)  at=21.9n
  meas tran vbb find v(blb$&c) at=21.9n
  if abs(vddv - vb) gt pre_error
    let pre_error = abs(vddv - vb)
  end
  if abs(vddv - vbb) gt pre_error
    let pre_error = abs(vddv - vbb)
  end
  if abs(vb - vbb) gt pre_diff
    let pre_diff = abs(vb - vbb)
  end

  let target = vddv - 0.01
  if c lt 8
    meas tran tb when v(bl$&c)=$&target rise=1
    meas tran tbb when v(blb$&c)=$&target rise=1
    if tb - 2.1e-9 gt pre_time
      let pre_time = tb - 2.1e-9
    end
    if tbb - 2.1e-9 gt pre_time
      let pre_time = tbb - 2.1e-9
    end
  end

  meas tran vb  find v(bl$&c)  at=33.9n
  meas tran vbb find v(blb$&c) at=33.9n
  if vb gt dis_level
    let dis_level = vb
  end
  if vbb gt dis_level
    let dis_level = vbb
  end

  meas tran vb  find v(bl$&c)  at=43.9n
  meas tran vbb find v(blb$&c) at=43.9n
  if vb gt clamp_level
    let clamp_level = vb
  end
  if vbb gt clamp_level
    let clamp_level = vbb
  end
  let skew = abs(vb - vbb)
  if c lt 8
    if skew gt clamp_equal
      let clamp_equal = skew
    end
  end
  if c ge 8
    if c lt 12
      if skew gt clamp_skew
        let clamp_skew = skew
      end
    end
  end
  if c ge 12
    if skew gt clamp_open
      let clamp_open = skew
    end
  end
  let c = c + 1
end

meas tran charge integ i(vvvdd) from=60n to=80n
let idle_leak_na = -charge/20e-9/16*1e9

let pre_error_mv = pre_error*1000
let pre_diff_mv = pre_diff*1000
let pre_time_ns = pre_time*1e9
let dis_level_mv = dis_level*1000
let clamp_level_mv = clamp_level*1000
let clamp_equal_mv = clamp_equal*1000
let clamp_skew_mv = clamp_skew*1000
let clamp_open_mv = clamp_open*1000
echo "pre_error_mv = $&pre_error_mv"
echo "pre_diff_mv = $&pre_diff_mv"
echo "pre_time_ns = $&pre_time_ns"
echo "dis_level_mv = $&dis_level_mv"
echo "clamp_level_mv = $&clamp_level_mv"
echo "clamp_equal_mv = $&clamp_equal_mv"
echo "clamp_skew_mv = $&clamp_skew_mv"
echo "clamp_open_mv = $&clamp_open_mv"
echo "idle_leak_na = $&idle_leak_na"
.endc

.end
