* ----------------------------------------------------------------------------
* write_margin.sp   write margin of one row with VVDD floated
* ----------------------------------------------------------------------------
.include ../cells/kea_bitcell.spice
.param vdd=0.6
.param vl=0
.param d0=1

* ============================================================================
* Stimulus
* ============================================================================
* Start-up write at 10 ns, trial write at 100 ns. The header turns off 2 ns before WWL
* rises and on again 5 ns before WWL falls, as in the row driver.

* bitlines of x1, low one at vl in the trial write
.param b1p1={d0*vdd}                 b1bp1={(1-d0)*vdd}
.param b1p2={d0 > 0.5 ? vl : vdd}    b1bp2={d0 > 0.5 ? vdd : vl}

vdda  vdda    0 {vdd}
vhdr  hdr     0 pwl(0 0 8n 0 9n {vdd} 56n {vdd} 57n 0 98n 0 99n {vdd} 146n {vdd} 147n 0)
vwwl  wwl     0 pwl(0 0 10n 0 11n {vdd} 61n {vdd} 62n 0 100n 0 101n {vdd} 151n {vdd} 152n 0)
vb1   wbl1    0 pwl(0 {vdd} 5n {vdd} 6n {b1p1}  70n {b1p1}  71n {vdd} 95n {vdd} 96n {b1p2}  160n {b1p2}  161n {vdd})
vb1b  wblb1   0 pwl(0 {vdd} 5n {vdd} 6n {b1bp1} 70n {b1bp1} 71n {vdd} 95n {vdd} 96n {b1bp2} 160n {b1bp2} 161n {vdd})
vone  bl_one  0 {vdd}
vzero bl_zero 0 pwl(0 {vdd} 5n {vdd} 6n 0 70n 0 71n {vdd} 95n {vdd} 96n 0 160n 0 161n {vdd})

* read port idle
vrbl  rbl  0 {vdd}
vrwl  rwl  0 0
vfoot foot 0 {vdd}

* ============================================================================
* Row
* ============================================================================
* header pMOS of the row driver
xhdr vvdd hdr vdda vdda sg13_lv_pmos w=0.6u l=0.13u

* The row supply carries no estimate. Its wire comes with the 16 extracted cells
* (16.5 fF, against 17.0 fF on vvdd0 of the extracted array).

* x1 is measured, x2..x16 hold a checkerboard and are rewritten with it
x1  wbl1    wblb1   wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x2  bl_zero bl_one  wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x3  bl_one  bl_zero wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x4  bl_zero bl_one  wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x5  bl_one  bl_zero wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x6  bl_zero bl_one  wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x7  bl_one  bl_zero wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x8  bl_zero bl_one  wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x9  bl_one  bl_zero wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x10 bl_zero bl_one  wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x11 bl_one  bl_zero wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x12 bl_zero bl_one  wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x13 bl_one  bl_zero wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x14 bl_zero bl_one  wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x15 bl_one  bl_zero wwl rbl rwl foot vvdd vdda 0 kea_bitcell
x16 bl_zero bl_one  wwl rbl rwl foot vvdd vdda 0 kea_bitcell

* Every cell starts from its stored data. Without this the operating point left all 16
* latches metastable on a sagging VVDD, and their joint resolution near 6 ns stopped ff runs.
.ic v(x1.q)={d0*vdd}  v(x1.qb)={(1-d0)*vdd}
.ic v(x2.q)=0         v(x2.qb)={vdd}          v(x3.q)={vdd}   v(x3.qb)=0
.ic v(x4.q)=0         v(x4.qb)={vdd}          v(x5.q)={vdd}   v(x5.qb)=0
.ic v(x6.q)=0         v(x6.qb)={vdd}          v(x7.q)={vdd}   v(x7.qb)=0
.ic v(x8.q)=0         v(x8.qb)={vdd}          v(x9.q)={vdd}   v(x9.qb)=0
.ic v(x10.q)=0        v(x10.qb)={vdd}         v(x11.q)={vdd}  v(x11.qb)=0
.ic v(x12.q)=0        v(x12.qb)={vdd}         v(x13.q)={vdd}  v(x13.qb)=0
.ic v(x14.q)=0        v(x14.qb)={vdd}         v(x15.q)={vdd}  v(x15.qb)=0
.ic v(x16.q)=0        v(x16.qb)={vdd}

* ============================================================================
* Search
* ============================================================================
* The two end trials run first, so that a search that never saw both outcomes
* cannot report a level. With both bitlines at VDDA the cell must keep its
* data, and with the low one at the bottom of the range it must flip. Nine
* bisection steps follow.
.control
save v(x1.q) v(x1.qb) v(vvdd) v(vdda)
op
let vdv = v(vdda)
set vdd_v = "$&vdv"
let bottom = -0.3
set bottom_v = "$&bottom"
let top_mv = 1000 * vdv
let bottom_mv = 1000 * bottom
let step_mv = (top_mv - bottom_mv) / 512
set top_v = "$&top_mv"
set floor_v = "$&bottom_mv"
set step_v = "$&step_mv"
set stopped_v = 0

* Search state lives in shell variables, since every tran opens a new plot.
foreach dpol 1 0
  set lo_v = $bottom_v
  set hi_v = $vdd_v
  set initok_v = 1
  set keeps_v = 1
  set flips_v = 1
  set trial_v = 0
  alterparam d0 = $dpol
  repeat 11

    * trial level: VDDA, the bottom, then the middle of the interval
    if $trial_v eq 0
      set level_v = $vdd_v
    else
      if $trial_v eq 1
        set level_v = $bottom_v
      else
        let mid = ($lo_v + $hi_v) / 2
        set level_v = "$&mid"
      end
    end
    alterparam vl = $level_v
    reset
    tran 1n 200n 0 5n

    * A stopped trial leaves stale measures behind, so it voids the run.
    let tend = 0
    let tend = time[length(time) - 1]
    if tend < 199.9e-9
      set stopped_v = 1
    end

    * start-up data of x1, then its state at the end
    meas tran qs find v(x1.q) at=90n
    meas tran qbs find v(x1.qb) at=90n
    meas tran qe find v(x1.q) at=199n
    meas tran qbe find v(x1.qb) at=199n
    let ok = (qs - qbs) * (2 * $dpol - 1) gt 0
    let flipped = (qe - qbe) * (2 * $dpol - 1) lt 0
    if ok eq 0
      set initok_v = 0
    end

    * end checks, then bisection
    if $trial_v eq 0
      if flipped
        set keeps_v = 0
      end
    else
      if $trial_v eq 1
        if flipped eq 0
          set flips_v = 0
        end
      else
        if flipped
          set lo_v = $level_v
        else
          set hi_v = $level_v
        end
      end
    end
    let next = $trial_v + 1
    set trial_v = "$&next"
    destroy all
  end

  let wm = 1000 * $lo_v
  if $dpol eq 1
    set wm0_v = "$&wm"
    set io0_v = $initok_v
    set keeps0_v = $keeps_v
    set flips0_v = $flips_v
  else
    set wm1_v = "$&wm"
    set io1_v = $initok_v
    set keeps1_v = $keeps_v
    set flips1_v = $flips_v
  end
end

if $stopped_v eq 0
  echo "wm_w0_mv = $wm0_v"
  echo "wm_w1_mv = $wm1_v"
  echo "init_w0_ok = $io0_v"
  echo "init_w1_ok = $io1_v"
  echo "keeps_at_vdda_w0 = $keeps0_v"
  echo "keeps_at_vdda_w1 = $keeps1_v"
  echo "flips_at_bottom_w0 = $flips0_v"
  echo "flips_at_bottom_w1 = $flips1_v"
  echo "search_top_mv = $top_v"
  echo "search_bottom_mv = $floor_v"
  echo "search_step_mv = $step_v"
else
  echo "write_margin: a trial stopped before 200 ns, no margin printed"
end
.endc
