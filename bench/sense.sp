kea_lowrail sense amplifier kickback and offset bench
* ----------------------------------------------------------------------------
* sense.sp   sense amplifier kickback, decision time and reads
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and reference
* ============================================================================
vvdda  vdda    0 {vdd}
vsa    vdda_sa 0 {vdd}
vvddh  vddh    0 {vddh}

* The pin source sits outside the macro, so its 10 kOhm is part of the bench.
vvref  vrefpin 0 {vdd-0.15}
rvref  vrefpin vref 10k
xdecap vref 0 kea_vrefcap

* ============================================================================
* Read sequence
* ============================================================================
* Four reads 100 ns apart. A transmission gate of the bench sets every RBL
* against VREF after the precharge and opens before SAE rises.
*   read   data   RBL - VREF
*   A      0      +0.15 V    precharged, row 0 holding 0 accessed
*   B      1      -0.15 V
*   C      0      +0.05 V
*   D      1      -0.05 V
vpre   prein  0 pwl(0n 0  10n 0  11n {vdd}  78n {vdd}  79n 0  110n 0  111n {vdd}  178n {vdd}  179n 0  210n 0  211n {vdd}  278n {vdd}  279n 0  310n 0  311n {vdd}  378n {vdd}  379n 0)
rpre   prein  pre  100
vsetg  setgin 0 pwl(0n 0  14n 0  15n {vddh}  24n {vddh}  28n 0  114n 0  115n {vddh}  124n {vddh}  128n 0  214n 0  215n {vddh}  224n {vddh}  228n 0  314n 0  315n {vddh}  324n {vddh}  328n 0)
vsetgb setgbin 0 pwl(0n {vddh}  14n {vddh}  15n 0  24n 0  28n {vddh}  114n {vddh}  115n 0  124n 0  128n {vddh}  214n {vddh}  215n 0  224n 0  228n {vddh}  314n {vddh}  315n 0  324n 0  328n {vddh})
rsetg  setgin setg 100
rsetgb setgbin setgb 100
vvset  vset   0 pwl(0n {vdd}  95n {vdd}  96n {vdd-0.3}  195n {vdd-0.3}  196n {vdd-0.1}  295n {vdd-0.1}  296n {vdd-0.2})
vsaein saein  0 pwl(0n 0  30n 0  31n {vdd}  70n {vdd}  71n 0  130n 0  131n {vdd}  170n {vdd}  171n 0  230n 0  231n {vdd}  270n {vdd}  271n 0  330n 0  331n {vdd}  370n {vdd}  371n 0)
rsaein saein  saedrv 1k
vfoot  footin 0 pwl(0n {vdd}  11n {vdd}  12n 0  75n 0  76n {vdd})
rfoot  footin foot0 100
vrwl   rwlin  0 pwl(0n 0  12n 0  13n {vdd}  74n {vdd}  75n 0)
rrwl   rwlin  rwl0 100

* ============================================================================
* Sense enable as in the timing block
* ============================================================================
xsp1 saeb saedrv vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xsn1 saeb saedrv 0    0    sg13_lv_nmos w=0.15u l=0.13u
xsp2 sae  saeb   vdda vdda sg13_lv_pmos w=1.2u l=0.13u
xsn2 sae  saeb   0    0    sg13_lv_nmos w=0.6u l=0.13u

* ============================================================================
* Measured column
* ============================================================================
xc0 vdda vdda 0 rbl0 rwl0 foot0 vdda vdda 0 kea_bitcell
xc1 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc2 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc3 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc4 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc5 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc6 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc7 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc8 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc9 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc10 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc11 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc12 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc13 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc14 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xc15 vdda vdda 0 rbl0 0 vdda vdda vdda 0 kea_bitcell
xpre0  rbl0 pre vdda kea_precharge
xset0  rbl0 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset0p rbl0 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa0   rbl0 vref sae q0 qb0 vdda_sa 0 kea_sense
xls0   q0 qb0 out0 vddh 0 kea_lshift
cout0  out0 0 10f
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc0.qbb)=0
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc1.qbb)={vdd}
.ic v(xc2.q)={vdd} v(xc2.qb)=0 v(xc2.qbb)={vdd}
.ic v(xc3.q)={vdd} v(xc3.qb)=0 v(xc3.qbb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc4.qbb)={vdd}
.ic v(xc5.q)={vdd} v(xc5.qb)=0 v(xc5.qbb)={vdd}
.ic v(xc6.q)={vdd} v(xc6.qb)=0 v(xc6.qbb)={vdd}
.ic v(xc7.q)={vdd} v(xc7.qb)=0 v(xc7.qbb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc8.qbb)={vdd}
.ic v(xc9.q)={vdd} v(xc9.qb)=0 v(xc9.qbb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc10.qbb)={vdd}
.ic v(xc11.q)={vdd} v(xc11.qb)=0 v(xc11.qbb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc12.qbb)={vdd}
.ic v(xc13.q)={vdd} v(xc13.qb)=0 v(xc13.qbb)={vdd}
.ic v(xc14.q)={vdd} v(xc14.qb)=0 v(xc14.qbb)={vdd}
.ic v(xc15.q)={vdd} v(xc15.qb)=0 v(xc15.qbb)={vdd}

* ============================================================================
* Other columns
* ============================================================================
* Each RBL carries its column's 16 read stacks and wire as one capacitor
* (10.5 fF, charged with 1 uA on the measured column).
.param cbl=10.5f

cbl1   rbl1 0 {cbl}
xpre1  rbl1 pre vdda kea_precharge
xset1  rbl1 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset1p rbl1 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa1   rbl1 vref sae q1 qb1 vdda_sa 0 kea_sense
xls1   q1 qb1 out1 vddh 0 kea_lshift
cout1  out1 0 10f
cbl2   rbl2 0 {cbl}
xpre2  rbl2 pre vdda kea_precharge
xset2  rbl2 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset2p rbl2 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa2   rbl2 vref sae q2 qb2 vdda_sa 0 kea_sense
xls2   q2 qb2 out2 vddh 0 kea_lshift
cout2  out2 0 10f
cbl3   rbl3 0 {cbl}
xpre3  rbl3 pre vdda kea_precharge
xset3  rbl3 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset3p rbl3 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa3   rbl3 vref sae q3 qb3 vdda_sa 0 kea_sense
xls3   q3 qb3 out3 vddh 0 kea_lshift
cout3  out3 0 10f
cbl4   rbl4 0 {cbl}
xpre4  rbl4 pre vdda kea_precharge
xset4  rbl4 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset4p rbl4 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa4   rbl4 vref sae q4 qb4 vdda_sa 0 kea_sense
xls4   q4 qb4 out4 vddh 0 kea_lshift
cout4  out4 0 10f
cbl5   rbl5 0 {cbl}
xpre5  rbl5 pre vdda kea_precharge
xset5  rbl5 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset5p rbl5 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa5   rbl5 vref sae q5 qb5 vdda_sa 0 kea_sense
xls5   q5 qb5 out5 vddh 0 kea_lshift
cout5  out5 0 10f
cbl6   rbl6 0 {cbl}
xpre6  rbl6 pre vdda kea_precharge
xset6  rbl6 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset6p rbl6 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa6   rbl6 vref sae q6 qb6 vdda_sa 0 kea_sense
xls6   q6 qb6 out6 vddh 0 kea_lshift
cout6  out6 0 10f
cbl7   rbl7 0 {cbl}
xpre7  rbl7 pre vdda kea_precharge
xset7  rbl7 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset7p rbl7 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa7   rbl7 vref sae q7 qb7 vdda_sa 0 kea_sense
xls7   q7 qb7 out7 vddh 0 kea_lshift
cout7  out7 0 10f
cbl8   rbl8 0 {cbl}
xpre8  rbl8 pre vdda kea_precharge
xset8  rbl8 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset8p rbl8 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa8   rbl8 vref sae q8 qb8 vdda_sa 0 kea_sense
xls8   q8 qb8 out8 vddh 0 kea_lshift
cout8  out8 0 10f
cbl9   rbl9 0 {cbl}
xpre9  rbl9 pre vdda kea_precharge
xset9  rbl9 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset9p rbl9 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa9   rbl9 vref sae q9 qb9 vdda_sa 0 kea_sense
xls9   q9 qb9 out9 vddh 0 kea_lshift
cout9  out9 0 10f
cbl10   rbl10 0 {cbl}
xpre10  rbl10 pre vdda kea_precharge
xset10  rbl10 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset10p rbl10 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa10   rbl10 vref sae q10 qb10 vdda_sa 0 kea_sense
xls10   q10 qb10 out10 vddh 0 kea_lshift
cout10  out10 0 10f
cbl11   rbl11 0 {cbl}
xpre11  rbl11 pre vdda kea_precharge
xset11  rbl11 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset11p rbl11 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa11   rbl11 vref sae q11 qb11 vdda_sa 0 kea_sense
xls11   q11 qb11 out11 vddh 0 kea_lshift
cout11  out11 0 10f
cbl12   rbl12 0 {cbl}
xpre12  rbl12 pre vdda kea_precharge
xset12  rbl12 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset12p rbl12 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa12   rbl12 vref sae q12 qb12 vdda_sa 0 kea_sense
xls12   q12 qb12 out12 vddh 0 kea_lshift
cout12  out12 0 10f
cbl13   rbl13 0 {cbl}
xpre13  rbl13 pre vdda kea_precharge
xset13  rbl13 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset13p rbl13 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa13   rbl13 vref sae q13 qb13 vdda_sa 0 kea_sense
xls13   q13 qb13 out13 vddh 0 kea_lshift
cout13  out13 0 10f
cbl14   rbl14 0 {cbl}
xpre14  rbl14 pre vdda kea_precharge
xset14  rbl14 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset14p rbl14 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa14   rbl14 vref sae q14 qb14 vdda_sa 0 kea_sense
xls14   q14 qb14 out14 vddh 0 kea_lshift
cout14  out14 0 10f
cbl15   rbl15 0 {cbl}
xpre15  rbl15 pre vdda kea_precharge
xset15  rbl15 setg vset 0 sg13_lv_nmos w=1u l=0.13u
xset15p rbl15 setgb vset vddh sg13_lv_pmos w=0.5u l=0.13u
xsa15   rbl15 vref sae q15 qb15 vdda_sa 0 kea_sense
xls15   q15 qb15 out15 vddh 0 kea_lshift
cout15  out15 0 10f

.ic v(q0)={vdd} v(qb0)=0
.ic v(q1)={vdd} v(qb1)=0
.ic v(q2)={vdd} v(qb2)=0
.ic v(q3)={vdd} v(qb3)=0
.ic v(q4)={vdd} v(qb4)=0
.ic v(q5)={vdd} v(qb5)=0
.ic v(q6)={vdd} v(qb6)=0
.ic v(q7)={vdd} v(qb7)=0
.ic v(q8)={vdd} v(qb8)=0
.ic v(q9)={vdd} v(qb9)=0
.ic v(q10)={vdd} v(qb10)=0
.ic v(q11)={vdd} v(qb11)=0
.ic v(q12)={vdd} v(qb12)=0
.ic v(q13)={vdd} v(qb13)=0
.ic v(q14)={vdd} v(qb14)=0
.ic v(q15)={vdd} v(qb15)=0


* ============================================================================
* Figures
* ============================================================================
* The decision is taken when the comparator outputs differ by VDDA/2. Kick is
* the largest move of RBL or VREF from SAE at VDDA/10 up to the decision.
* Reads C and D give the decision time at 50 mV and count in wrong only.
* Early is the smaller OUTR - OUTV of reads C and D 5 ns after SAE crosses
* VDDA/2, signed so that the right side is positive.
.control
save v(vdda) v(rbl0) v(vref) v(sae) v(q0) v(xsa0.outr) v(xsa0.outv) i(vsa)
* A 0.1 ns step ceiling agreed with a 20 ps one within 0.02 ns in decision
* time, 0.7 mV in early and 1 mV in kick at every corner and supply, at a
* seventh of the run time.
tran 0.1n 400n

* idle current of the 16 comparators before the first read
meas tran idle avg i(vsa) from=2n to=9n
let i_idle_na = -1e9*idle

let vdd   = v(vdda)[0]
let half  = vdd/2
let tenth = vdd/10
let dsig  = v(xsa0.outr) - v(xsa0.outv)
let dout  = abs(dsig)
compose data values 0 1 0 1

let kick_mv           = 0
let t_decide_ns       = 0
let t_decide_small_ns = 0
let t_q_ns            = 0
let margin_mv         = 1000
let margin_small_mv   = 1000
let wrong             = 0
let early_mv          = 1000
let energy            = 0

let k = 0
while k < 4
  let tstart = k*100e-9
  let tsample = tstart + 69e-9
  let t10 = -1
  let tsae = -1
  let tdec = -1
  let tq = -1
  meas tran t10  when v(sae)=$&tenth td=$&tstart rise=1
  meas tran tsae when v(sae)=$&half  td=$&tstart rise=1
  meas tran tdec when dout=$&half    td=$&tstart rise=1
  meas tran rbl_start find v(rbl0) at=$&t10
  meas tran rbl_low   min  v(rbl0) from=$&t10 to=$&tdec
  meas tran rbl_high  max  v(rbl0) from=$&t10 to=$&tdec
  meas tran ref_start find v(vref) at=$&t10
  meas tran ref_low   min  v(vref) from=$&t10 to=$&tdec
  meas tran ref_high  max  v(vref) from=$&t10 to=$&tdec
  meas tran rbl_sae   find v(rbl0) at=$&tsae
  meas tran ref_sae   find v(vref) at=$&tsae
  meas tran q_end     find v(q0)   at=$&tsample
  compose moves values rbl_start-rbl_low rbl_high-rbl_start ref_start-ref_low ref_high-ref_start
  let kick_mv = max(kick_mv, 1000*vecmax(moves))
  let margin = 1000*(rbl_sae - ref_sae)*(1 - 2*data[k])
  if k < 2
    meas tran tq when v(q0)=$&half td=$&tstart cross=1
    let t_decide_ns = max(t_decide_ns, 1e9*(tdec - tsae))
    let t_q_ns      = max(t_q_ns, 1e9*(tq - tsae))
    let margin_mv   = min(margin_mv, margin)
    let estart = tstart + 25e-9
    let eend   = tstart + 98e-9
    meas tran charge integ i(vsa) from=$&estart to=$&eend
    let energy = energy - charge*vdd/2
  else
    let t_decide_small_ns = max(t_decide_small_ns, 1e9*(tdec - tsae))
    let tearly = tsae + 5e-9
    meas tran dearly find dsig at=$&tearly
    let early_mv = min(early_mv, 1000*dearly*(2*data[k] - 1))
    let margin_small_mv   = min(margin_small_mv, margin)
  end
  let wrong = wrong + ((q_end gt half) ne data[k]) + (tdec lt 0)
  let k = k + 1
end

let e_read_pj = 1e12*energy
print kick_mv t_decide_ns t_decide_small_ns t_q_ns early_mv margin_mv margin_small_mv e_read_pj i_idle_na wrong
.endc

.end
