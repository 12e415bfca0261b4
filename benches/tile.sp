Release offset and resolve time of the drawn tile in a macro column

* ==============================================================================
* tile.sp -- release offset and resolve time of the extracted tile
* ==============================================================================

* Row 0 of the tile is reset, released and read as the sequencer does it,
* through the macro's drivers, precharge stages, sense amplifiers and column
* loads, with no mismatch. Row 1 holds its data. The other 14 columns are
* lumped: their gates and wiring load every control, row and challenge line,
* and their bitlines are discharged and precharged on VVDD, but their cells
* draw no current from the rail.
*
* The start difference is a DC source in series with BLB at the tile's pin.
* While the wordline is high in reset, QB follows the clamped bitline to START
* above Q. Every later edge of BLB then has the same swing as that of BL, so
* START acts only before the wordline falls. The offset is the START at which
* the decision at the strobe turns, found by bisection on both cells of row 0
* at once. The resolve time runs from DIS_D at half the supply until the
* nodes are 80 % of VVDD apart, from the balance point plus and minus 6, 1 and
* 0.1 mV.

.include spice/mobilekey_header.spice
.include spice/mobilekey_precharge.spice
.include spice/mobilekey_precharge_driver.spice
.include spice/mobilekey_control_driver.spice
.include spice/mobilekey_challenge_driver.spice
.include spice/mobilekey_wordline_driver.spice
.include spice/mobilekey_rail_driver.spice
.include spice/mobilekey_column_load.spice
.include spice/mobilekey_column_wiring.spice
.include spice/mobilekey_sense_amp.spice

* challenge bits, 0101_0101 first, and the maximum time step
.param b0 = 1  b1 = 0  b2 = 1  b3 = 0  b4 = 1  b5 = 0  b6 = 1  b7 = 0
.param fine = 20p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD      VDD     0  {vdd}
VBENCH   VBENCH  0  {vdd}
XHEADER  VDD VVDD LOW 0  mobilekey_header

* ------------------------------------------------------------------------------
* Sequencer outputs
* ------------------------------------------------------------------------------

* 20 ns cycles with the 0.2 ns ramps of the macro bench's bridges: reset at
* 2 ns, challenge and RAIL at 12 ns, release at 22 ns, DIS low and precharge
* at 32 ns, read at 42 ns and the strobe at 52 ns. PRE_B and DIS leave the
* sequencer inverted, as in the macro bench. The idle challenge is the one
* evaluated, and reset drives 1111_0000 for its first half.
VSEL0    sel0_s   0  pwl(0n 0 2n 0 2.2n {vdd} 22n {vdd} 22.2n 0 42n 0 42.2n {vdd})
VPRE     pre_s    0  pwl(0n {vdd} 2n {vdd} 2.2n 0 32n 0 32.2n {vdd} 42n {vdd} 42.2n 0)
VDIS     dis_n_s  0  pwl(0n {vdd} 2n {vdd} 2.2n 0 32n 0 32.2n {vdd})
VRAIL    rail_s   0  pwl(0n 0 12n 0 12.2n {vdd} 32n {vdd} 32.2n 0)
VLINE0   line0_s  0  pwl(0n {b0*vdd} 2n {b0*vdd} 2.2n 0 12n 0 12.2n {b0*vdd})
VLINE1   line1_s  0  pwl(0n {b1*vdd} 2n {b1*vdd} 2.2n 0 12n 0 12.2n {b1*vdd})
VLINE2   line2_s  0  pwl(0n {b2*vdd} 2n {b2*vdd} 2.2n 0 12n 0 12.2n {b2*vdd})
VLINE3   line3_s  0  pwl(0n {b3*vdd} 2n {b3*vdd} 2.2n 0 12n 0 12.2n {b3*vdd})
VLINE4   line4_s  0  pwl(0n {b4*vdd} 2n {b4*vdd} 2.2n {vdd} 12n {vdd} 12.2n {b4*vdd})
VLINE5   line5_s  0  pwl(0n {b5*vdd} 2n {b5*vdd} 2.2n {vdd} 12n {vdd} 12.2n {b5*vdd})
VLINE6   line6_s  0  pwl(0n {b6*vdd} 2n {b6*vdd} 2.2n {vdd} 12n {vdd} 12.2n {b6*vdd})
VLINE7   line7_s  0  pwl(0n {b7*vdd} 2n {b7*vdd} 2.2n {vdd} 12n {vdd} 12.2n {b7*vdd})
VLOW     low_s    0  0

* ------------------------------------------------------------------------------
* Control buffers on the bench supply
* ------------------------------------------------------------------------------

XBSEL0   sel0_s   0 0 VBENCH VBENCH SEL0   sky130_fd_sc_hd__buf_1
XBPRE_B  pre_s    0 0 VBENCH VBENCH PRE_B  sky130_fd_sc_hd__inv_1
XBDIS    dis_n_s  0 0 VBENCH VBENCH DIS    sky130_fd_sc_hd__inv_1
XBRAIL   rail_s   0 0 VBENCH VBENCH RAIL   sky130_fd_sc_hd__buf_1
XBLINE0  line0_s  0 0 VBENCH VBENCH LINE0  sky130_fd_sc_hd__buf_1
XBLINE1  line1_s  0 0 VBENCH VBENCH LINE1  sky130_fd_sc_hd__buf_1
XBLINE2  line2_s  0 0 VBENCH VBENCH LINE2  sky130_fd_sc_hd__buf_1
XBLINE3  line3_s  0 0 VBENCH VBENCH LINE3  sky130_fd_sc_hd__buf_1
XBLINE4  line4_s  0 0 VBENCH VBENCH LINE4  sky130_fd_sc_hd__buf_1
XBLINE5  line5_s  0 0 VBENCH VBENCH LINE5  sky130_fd_sc_hd__buf_1
XBLINE6  line6_s  0 0 VBENCH VBENCH LINE6  sky130_fd_sc_hd__buf_1
XBLINE7  line7_s  0 0 VBENCH VBENCH LINE7  sky130_fd_sc_hd__buf_1

* static controls (SEL1, SAE, ISO, SLEEP)
XBLOW    low_s    0 0 VBENCH VBENCH LOW    sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Drivers, as in the core
* ------------------------------------------------------------------------------

XCTLPRE   PRE_B  DIS_D  PRE_B_D  VDD 0  mobilekey_precharge_driver
XCTLDIS   DIS    DIS_D           VDD 0  mobilekey_control_driver
XCTLSAE   LOW    SAE_D           VDD 0  mobilekey_control_driver
XCTLISO   LOW    ISO_D           VDD 0  mobilekey_control_driver
XCTLRAIL  RAIL   RAIL_D          VDD 0  mobilekey_control_driver

XLINE0   LINE0  CPA0      OPEN_CN0  VDD 0  mobilekey_challenge_driver
XLINE1   LINE1  CPA1      OPEN_CN1  VDD 0  mobilekey_challenge_driver
XLINE2   LINE2  CPB0      OPEN_CN2  VDD 0  mobilekey_challenge_driver
XLINE3   LINE3  CPB1      OPEN_CN3  VDD 0  mobilekey_challenge_driver
XLINE4   LINE4  OPEN_CP4  CNA0      VDD 0  mobilekey_challenge_driver
XLINE5   LINE5  OPEN_CP5  CNA1      VDD 0  mobilekey_challenge_driver
XLINE6   LINE6  OPEN_CP6  CNB0      VDD 0  mobilekey_challenge_driver
XLINE7   LINE7  OPEN_CP7  CNB1      VDD 0  mobilekey_challenge_driver

XWL0      SEL0  WL0               VDD 0       mobilekey_wordline_driver
XWL1      LOW   WL1               VDD 0       mobilekey_wordline_driver
XRAIL0    SEL0  RAIL_D  VPU0      VDD VVDD 0  mobilekey_rail_driver
XRAIL1    LOW   RAIL_D  VPU1      VDD VVDD 0  mobilekey_rail_driver

* RAIL inputs of the 6 other rail drivers
XRAILN   0    RAIL_D  0    0    sky130_fd_pr__nfet_01v8     w=5.04  l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
XRAILP   VDD  RAIL_D  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=5.04  l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66

* ------------------------------------------------------------------------------
* Columns 0 and 1
* ------------------------------------------------------------------------------

XTILE    BL0 BLB0_T BL1 BLB1_T WL0 WL1 VPU0 VPU1 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0  mobilekey_tile
VSTART0  BLB0_T  BLB0  0
VSTART1  BLB1_T  BLB1  0

XLOAD0   BL0  BLB0  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0  mobilekey_column_load
XLOAD1   BL1  BLB1  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0  mobilekey_column_load
XWIRE0   BL0  BLB0  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0  mobilekey_column_wiring
XWIRE1   BL1  BLB1  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0  mobilekey_column_wiring
XPRE0    BL0  BLB0  PRE_B_D DIS_D RAIL_D VVDD 0                    mobilekey_precharge
XPRE1    BL1  BLB1  PRE_B_D DIS_D RAIL_D VVDD 0                    mobilekey_precharge
XSA0     BL0  BLB0  SAE_D ISO_D SQ0 VVDD VDD 0                     mobilekey_sense_amp
XSA1     BL1  BLB1  SAE_D ISO_D SQ1 VVDD VDD 0                     mobilekey_sense_amp
CSQ0     SQ0  0  5f
CSQ1     SQ1  0  5f

* wire estimates of the array, 5 fF a bitline
CWBL0    BL0   0  5f
CWBLB0   BLB0  0  5f
CWBL1    BL1   0  5f
CWBLB1   BLB1  0  5f

* ------------------------------------------------------------------------------
* Rest of the macro, lumped
* ------------------------------------------------------------------------------

* precharge stages and bitlines of the 14 other columns
* Their 28 bitlines are one node, discharged with the rest in reset and
* precharged from VVDD at the release, so VVDD carries the macro's load. Each
* bitline carries 33.3 fF, the charge that BL0 takes from its precharge stage
* at tt over 1.8 V (run TQ1). The equalizers join two bitlines at one level.
XPRELUMP BLREST PRE_B_D VVDD   VVDD sky130_fd_pr__pfet_01v8_hvt w=28    l=0.15 ad=8.12  as=8.12  pd=56.58 ps=56.58
XPEQLUMP BLREST PRE_B_D BLREST VVDD sky130_fd_pr__pfet_01v8_hvt w=14    l=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58
XDISLUMP BLREST DIS_D   0      0    sky130_fd_pr__nfet_01v8     w=84    l=0.15 ad=24.36 as=24.36 pd=168.6 ps=168.6
XEQLUMP  BLREST RAIL_D  BLREST 0    sky130_fd_pr__nfet_01v8     w=14    l=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58
CBLREST  BLREST 0  932f

* access gates of the 14 other cells of each row, half of them on a low node
XWLLOW0  0    WL0     0    0    sky130_fd_pr__nfet_01v8     w=5.88  l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
XWLHIGH0 VVDD WL0     VVDD 0    sky130_fd_pr__nfet_01v8     w=5.88  l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
XWLLOW1  0    WL1     0    0    sky130_fd_pr__nfet_01v8     w=5.88  l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
XWLHIGH1 VVDD WL1     VVDD 0    sky130_fd_pr__nfet_01v8     w=5.88  l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34

* challenge gates of the 112 cells outside the tile and the two column loads
XGCPA0   VVDD CPA0    VVDD VVDD sky130_fd_pr__pfet_01v8     w=47.04 l=0.15 ad=13.64 as=13.64 pd=94.66 ps=94.66
XGCPA1   VVDD CPA1    VVDD VVDD sky130_fd_pr__pfet_01v8     w=47.04 l=0.15 ad=13.64 as=13.64 pd=94.66 ps=94.66
XGCPB0   VVDD CPB0    VVDD VVDD sky130_fd_pr__pfet_01v8     w=47.04 l=0.15 ad=13.64 as=13.64 pd=94.66 ps=94.66
XGCPB1   VVDD CPB1    VVDD VVDD sky130_fd_pr__pfet_01v8     w=47.04 l=0.15 ad=13.64 as=13.64 pd=94.66 ps=94.66
XGCNA0   0    CNA0    0    0    sky130_fd_pr__nfet_01v8     w=47.04 l=0.15 ad=13.64 as=13.64 pd=94.66 ps=94.66
XGCNA1   0    CNA1    0    0    sky130_fd_pr__nfet_01v8     w=47.04 l=0.15 ad=13.64 as=13.64 pd=94.66 ps=94.66
XGCNB0   0    CNB0    0    0    sky130_fd_pr__nfet_01v8     w=47.04 l=0.15 ad=13.64 as=13.64 pd=94.66 ps=94.66
XGCNB1   0    CNB1    0    0    sky130_fd_pr__nfet_01v8     w=47.04 l=0.15 ad=13.64 as=13.64 pd=94.66 ps=94.66

* strobe and isolation gates of the 14 other sense amplifiers
XSAEN    0    SAE_D   0    0    sky130_fd_pr__nfet_01v8     w=33.88 l=0.15 ad=9.825 as=9.825 pd=68.34 ps=68.34
XSAEP    VVDD SAE_D   VVDD VVDD sky130_fd_pr__pfet_01v8     w=47.04 l=0.15 ad=13.64 as=13.64 pd=94.66 ps=94.66
XISON    0    ISO_D   0    0    sky130_fd_pr__nfet_01v8     w=5.88  l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
XISOP    VDD  ISO_D   VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=11.76 l=0.35 ad=3.410 as=3.410 pd=24.10 ps=24.10

* Wiring of the 7 other tiles of rows 0 and 1, of the lumped cells of the
* 14 other columns and of rows 2 to 7, from the extracted tile of run L4 as
* the array carries it, and the array's wire estimates, all to ground
CWWL0    WL0   0  91f
CWWL1    WL1   0  91f
CWVPU0   VPU0  0  96f
CWVPU1   VPU1  0  96f
CWCPA0   CPA0  0  763f
CWCPA1   CPA1  0  753f
CWCPB0   CPB0  0  762f
CWCPB1   CPB1  0  752f
CWCNA0   CNA0  0  731f
CWCNA1   CNA1  0  733f
CWCNB0   CNB0  0  744f
CWCNB1   CNB1  0  731f

* ------------------------------------------------------------------------------
* Held data
* ------------------------------------------------------------------------------

* Row 1 holds alternate states. Row 0 starts from a state that its reset
* erases, since an operating point would leave it metastable.
.ic v(xtile.xcell10.q)={vdd} v(xtile.xcell10.qb)=0 v(xtile.xcell11.q)=0 v(xtile.xcell11.qb)={vdd}
.ic v(xtile.xcell00.q)={vdd} v(xtile.xcell00.qb)=0 v(xtile.xcell01.q)=0 v(xtile.xcell01.qb)={vdd}

* ------------------------------------------------------------------------------
* Time step
* ------------------------------------------------------------------------------

* The maximum step is this source's value, read by the control block. It
* holds through the whole run, because a grid of breakpoints costs about four
* points an interval, each cut back to first order.
VFINE    FINE  0  {fine}
RFINE    FINE  0  1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set noaskquit

* The search state is kept in the const plot, and each run's plot is dropped
* once its measures are read
setplot const
let fine = @vfine[dc]
let bound = 25.6m
let spread_mv = 39.5
let levels = vector(6)
let levels[0] = 6m
let levels[1] = -6m
let levels[2] = 1m
let levels[3] = -1m
let levels[4] = 0.1m
let levels[5] = -0.1m
let offsets = vector(4)
let worst_offset = 0
let worst_resolve = 0
let bracketed = 1
let consistent = 1
let challenge = 0

while challenge lt 2

  if challenge eq 1
    alterparam b0 = 0
    alterparam b1 = 1
    alterparam b2 = 1
    alterparam b3 = 0
    alterparam b4 = 0
    alterparam b5 = 1
    alterparam b6 = 1
    alterparam b7 = 0
    reset
  end
  option klu
  save v(xtile.xcell00.q) v(xtile.xcell00.qb) v(xtile.xcell01.q) v(xtile.xcell01.qb) v(dis_d) v(vvdd) v(vdd)

  * bisection, Q wins at qwin and QB at bwin
  let qwin0 = -bound
  let qwin1 = -bound
  let bwin0 = bound
  let bwin1 = bound
  while bwin0 - qwin0 gt 0.02m
    let start0 = (qwin0 + bwin0)/2
    let start1 = (qwin1 + bwin1)/2
    alter vstart0 = $&start0
    alter vstart1 = $&start1
    tran 20p 52.5n 0 $&fine
    let diff00 = v(xtile.xcell00.q) - v(xtile.xcell00.qb)
    let diff01 = v(xtile.xcell01.q) - v(xtile.xcell01.qb)
    meas tran end00 find diff00 at=52n
    meas tran end01 find diff01 at=52n
    set end00 = "$&end00"
    set end01 = "$&end01"
    setplot const
    destroy all
    if $end00 gt 0
      let qwin0 = start0
    else
      let bwin0 = start0
    end
    if $end01 gt 0
      let qwin1 = start1
    else
      let bwin1 = start1
    end
  end

  * a bound that no run has confirmed is run once
  let side = 0
  while side lt 2
    if side eq 0
      let start0 = qwin0
      let start1 = qwin1
    else
      let start0 = bwin0
      let start1 = bwin1
    end
    if (abs(start0) eq bound) or (abs(start1) eq bound)
      alter vstart0 = $&start0
      alter vstart1 = $&start1
      tran 20p 52.5n 0 $&fine
      let diff00 = v(xtile.xcell00.q) - v(xtile.xcell00.qb)
      let diff01 = v(xtile.xcell01.q) - v(xtile.xcell01.qb)
      meas tran end00 find diff00 at=52n
      meas tran end01 find diff01 at=52n
      set end00 = "$&end00"
      set end01 = "$&end01"
      setplot const
      destroy all
      if side eq 0
        let bracketed = bracketed * ($end00 gt 0) * ($end01 gt 0)
      else
        let bracketed = bracketed * ($end00 lt 0) * ($end01 lt 0)
      end
    end
    let side = side + 1
  end

  let balance0 = (qwin0 + bwin0)/2
  let balance1 = (qwin1 + bwin1)/2
  let offsets[2*challenge] = 1000*balance0
  let offsets[2*challenge + 1] = 1000*balance1
  let worst_offset = max(worst_offset, max(abs(1000*balance0), abs(1000*balance1)))

  * resolve from the balance point, each start deciding its own way
  let level = 0
  while level lt 6
    let start0 = balance0 + levels[level]
    let start1 = balance1 + levels[level]
    alter vstart0 = $&start0
    alter vstart1 = $&start1
    tran 20p 52.5n 0 $&fine
    let half = 0.5*v(vdd)[0]
    let diff00 = v(xtile.xcell00.q) - v(xtile.xcell00.qb)
    let diff01 = v(xtile.xcell01.q) - v(xtile.xcell01.qb)
    let apart00 = abs(diff00)/v(vvdd)
    let apart01 = abs(diff01)/v(vvdd)
    meas tran end00 find diff00 at=52n
    meas tran end01 find diff01 at=52n
    meas tran dis_mid when v(dis_d)=$&half fall=1 td=30n
    meas tran apart_time00 when apart00=0.8 rise=1 td=30n
    meas tran apart_time01 when apart01=0.8 rise=1 td=30n
    set end00 = "$&end00"
    set end01 = "$&end01"
    set dis_mid = "$&dis_mid"
    set apart_time00 = "$&apart_time00"
    set apart_time01 = "$&apart_time01"
    setplot const
    destroy all
    let turned = (levels[level] gt 0) * ($end00 lt 0) * ($end01 lt 0) + (levels[level] lt 0) * ($end00 gt 0) * ($end01 gt 0)
    let consistent = consistent * turned
    let resolve = 1e9*(max($apart_time00, $apart_time01) - $dis_mid)
    let worst_resolve = max(worst_resolve, resolve)
    let level = level + 1
  end

  let challenge = challenge + 1
end

* An offset outside the bracket, or a start that decides the wrong way,
* prints no offset, so the row fails
let offset_pct = 100*worst_offset/spread_mv
let offset55_00 = offsets[0]
let offset55_01 = offsets[1]
let offset66_00 = offsets[2]
let offset66_01 = offsets[3]
if bracketed * consistent eq 1
  echo "release_offset_pct = $&offset_pct"
else
  echo "tile: the decision does not turn once inside the 25.6 mV bracket"
end
echo "offset_0101_0101_cell00_mv = $&offset55_00"
echo "offset_0101_0101_cell01_mv = $&offset55_01"
echo "offset_0110_0110_cell00_mv = $&offset66_00"
echo "offset_0110_0110_cell01_mv = $&offset66_01"
echo "tile_resolve_ns = $&worst_resolve"
.endc

.end
