* write_margin: highest low-bitline level that still flips a kea_bitcell in a 50 ns WWL pulse
* with the row supply floated.
* One row of 16 cells (x1 is measured, x2..x16 hold a checkerboard) shares WWL and VVDD, with
* the row driver's header pMOS from VDDA to VVDD (gate high = off). Each trial:
*   phase 1, 10 to 62 ns: a full-swing start-up write gives every cell its initial data
*           (x1 holds d0, the others their stored data)
*   phase 2, 100 to 152 ns: x1 is written to the other value with its low bitline at {vl},
*           the high one at VDDA; x2..x16 are rewritten with their stored data at full swing
* In each phase the header turns off 2 ns before WWL rises and on again 5 ns before WWL
* falls, as in the row driver. The trial flips when Q and QB of x1 have swapped at 200 ns.
* A bisection on vl (alterparam and reset, 9 steps from -0.3 V to VDDA, 1.8 mV or finer)
* is run for both data polarities (d0 = 1: write 0; d0 = 0: write 1). The deck prints
* wm_w0_mv and wm_w1_mv; scripts/write_margin.tcl (the bench's post) prints margin_mv, the
* worse of the two, beside them.
.include ../cells/kea_bitcell.spice
.param vdd=0.6
.param vl=0
.param d0=1
* x1's bitline levels in both phases: phase 1 full swing to d0, phase 2 towards 1-d0 with
* its low bitline at vl
.param b1p1={d0*vdd}  b1bp1={(1-d0)*vdd}
.param b1p2={d0 > 0.5 ? vl : vdd}  b1bp2={d0 > 0.5 ? vdd : vl}

vdda vdda 0 {vdd}
* header gate: low (on) but off from 8 to 57 ns and from 98 to 147 ns
vhdr hdr 0 pwl(0 0 8n 0 9n {vdd} 56n {vdd} 57n 0 98n 0 99n {vdd} 146n {vdd} 147n 0)
xhdr vvdd hdr vdda vdda sg13_lv_pmos w=0.6u l=0.13u
* row supply wire, about 35 um of metal over 16 cells (estimate until the array is drawn);
* without it the floated node had no capacitance of its own and ff runs stopped with
* 'timestep too small' at vvdd
cvvdd vvdd 0 5f
* write wordline: 10 to 62 ns and 100 to 152 ns (50 ns at full level, 1 ns edges)
vwwl wwl 0 pwl(0 0 10n 0 11n {vdd} 61n {vdd} 62n 0 100n 0 101n {vdd} 151n {vdd} 152n 0)
* bitlines rest at VDDA between writes (the write driver's idle level)
vb1  wbl1  0 pwl(0 {vdd} 5n {vdd} 6n {b1p1} 70n {b1p1} 71n {vdd} 95n {vdd} 96n {b1p2} 160n {b1p2} 161n {vdd})
vb1b wblb1 0 pwl(0 {vdd} 5n {vdd} 6n {b1bp1} 70n {b1bp1} 71n {vdd} 95n {vdd} 96n {b1bp2} 160n {b1bp2} 161n {vdd})
* stored data of x2..x16: odd columns 1 (bl_one), even columns 0 (bl_zero), rewritten in both phases
vone  bl_one  0 pwl(0 {vdd} 5n {vdd} 6n {vdd} 70n {vdd} 71n {vdd})
vzero bl_zero 0 pwl(0 {vdd} 5n {vdd} 6n 0 70n 0 71n {vdd} 95n {vdd} 96n 0 160n 0 161n {vdd})

* read port idle: RBL precharged, RWL low, FOOT at VDDA
vrbl rbl 0 {vdd}
vrwl rwl 0 0
vfoot foot 0 {vdd}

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

.control
save v(x1.q) v(x1.qb) v(vvdd) v(vdda)
op
let vdv = v(vdda)
set vdd_v = "$&vdv"
* the search state lives in shell variables, since every tran opens a new plot
foreach dpol 1 0
  set lo_v = -0.3
  set hi_v = $vdd_v
  set initok_v = 1
  alterparam d0 = $dpol
  repeat 9
    let mid = ($lo_v + $hi_v) / 2
    set mid_v = "$&mid"
    alterparam vl = $mid_v
    reset
    tran 1n 200n
    * start-up data of x1 at 90 ns and its state at the end
    meas tran qs find v(x1.q) at=90n
    meas tran qbs find v(x1.qb) at=90n
    meas tran qe find v(x1.q) at=199n
    meas tran qbe find v(x1.qb) at=199n
    let ok = (qs - qbs) * (2 * $dpol - 1) gt 0
    let flipped = (qe - qbe) * (2 * $dpol - 1) lt 0
    if ok eq 0
      set initok_v = 0
    end
    if flipped
      set lo_v = $mid_v
    else
      set hi_v = $mid_v
    end
    destroy all
  end
  let wm = 1000 * $lo_v
  let io = $initok_v
  if $dpol eq 1
    set wm0_v = "$&wm"
    set io0_v = "$&io"
  else
    set wm1_v = "$&wm"
    set io1_v = "$&io"
  end
end
echo "wm_w0_mv = $wm0_v"
echo "wm_w1_mv = $wm1_v"
echo "init_w0_ok = $io0_v"
echo "init_w1_ok = $io1_v"
.endc
