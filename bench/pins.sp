kea_lowrail setup and hold of the input path at the pins
* ----------------------------------------------------------------------------
* pins.sp   setup and hold of a data pin against CLK
* ----------------------------------------------------------------------------
* trial offsets of the four data edges from the CLK edge
.param ts1=5n ts0=5n th1=5n th0=5n
.param tclk=60n

* ============================================================================
* Supplies and pins
* ============================================================================
vvdda vdda 0 {vdd}
vvddh vddh 0 {vddh}

* 1 kOhm source and 1 ns edges on every pin
vclk clkin 0 pwl(0 0 {tclk-0.5n} 0 {tclk+0.5n} {vddh})
rclk clkin clk 1k

* Four data pins, each captured by its own register. The setup pins change
* ts before the CLK edge, the hold pins th after it, one of each polarity.
vs1 ins1 0 pwl(0 0       {tclk-ts1-0.5n} 0       {tclk-ts1+0.5n} {vddh})
vs0 ins0 0 pwl(0 {vddh}  {tclk-ts0-0.5n} {vddh}  {tclk-ts0+0.5n} 0)
vh1 inh1 0 pwl(0 {vddh}  {tclk+th1-0.5n} {vddh}  {tclk+th1+0.5n} 0)
vh0 inh0 0 pwl(0 0       {tclk+th0-0.5n} 0       {tclk+th0+0.5n} {vddh})
rs1 ins1 pins1 1k
rs0 ins0 pins0 1k
rh1 inh1 pinh1 1k
rh0 inh0 pinh0 1k

* ============================================================================
* Clock
* ============================================================================
xclk clk ck ckb vdda 0 kea_clkbuf

* gate load of the timing block's clock inputs
xtckn  0    ck  0    0    sg13_lv_nmos w=0.45u l=0.13u
xtckp  vdda ck  vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xtckbn 0    ckb 0    0    sg13_lv_nmos w=0.15u l=0.13u
xtckbp vdda ckb vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* ============================================================================
* Measured input paths
* ============================================================================
xms1 pins1 0 0 pms1 vddh 0 kea_tmux
xbs1 pms1 pbs1 vdda 0 kea_inbuf
xrs1 pbs1 ck ckb qs1 qbs1 vdda 0 kea_dff

xms0 pins0 0 0 pms0 vddh 0 kea_tmux
xbs0 pms0 pbs0 vdda 0 kea_inbuf
xrs0 pbs0 ck ckb qs0 qbs0 vdda 0 kea_dff

xmh1 pinh1 0 0 pmh1 vddh 0 kea_tmux
xbh1 pmh1 pbh1 vdda 0 kea_inbuf
xrh1 pbh1 ck ckb qh1 qbh1 vdda 0 kea_dff

xmh0 pinh0 0 0 pmh0 vddh 0 kea_tmux
xbh0 pmh0 pbh0 vdda 0 kea_inbuf
xrh0 pbh0 ck ckb qh0 qbh0 vdda 0 kea_dff

* Each register starts on the value it must not end with.
.ic v(qs1)=0 v(qbs1)={vdd} v(qs0)={vdd} v(qbs0)=0
.ic v(qh1)=0 v(qbh1)={vdd} v(qh0)={vdd} v(qbh0)=0

* ============================================================================
* Other registers on CK and CKB
* ============================================================================
* The macro clocks 21 registers, four of them above.
xrd1  0 ck ckb qd1  qbd1  vdda 0 kea_dff
xrd2  0 ck ckb qd2  qbd2  vdda 0 kea_dff
xrd3  0 ck ckb qd3  qbd3  vdda 0 kea_dff
xrd4  0 ck ckb qd4  qbd4  vdda 0 kea_dff
xrd5  0 ck ckb qd5  qbd5  vdda 0 kea_dff
xrd6  0 ck ckb qd6  qbd6  vdda 0 kea_dff
xrd7  0 ck ckb qd7  qbd7  vdda 0 kea_dff
xrd8  0 ck ckb qd8  qbd8  vdda 0 kea_dff
xrd9  0 ck ckb qd9  qbd9  vdda 0 kea_dff
xrd10 0 ck ckb qd10 qbd10 vdda 0 kea_dff
xrd11 0 ck ckb qd11 qbd11 vdda 0 kea_dff
xrd12 0 ck ckb qd12 qbd12 vdda 0 kea_dff
xrd13 0 ck ckb qd13 qbd13 vdda 0 kea_dff
xrd14 0 ck ckb qd14 qbd14 vdda 0 kea_dff
xrd15 0 ck ckb qd15 qbd15 vdda 0 kea_dff
xrd16 0 ck ckb qd16 qbd16 vdda 0 kea_dff
xrd17 0 ck ckb qd17 qbd17 vdda 0 kea_dff

* ============================================================================
* Bisection
* ============================================================================
* The four searches run side by side, one register each, so every trial is
* one transient. Offsets run from -20 ns to 30 ns in 12 steps, which ends
* within 12 ps, well inside the spread that mismatch gives a register. The
* widest figures seen at five corners with mismatch were a setup of 5.6 ns
* and a hold of -3.8 ns.
.control
save v(vdda) v(qs1) v(qs0) v(qh1) v(qh0)
set stopped_v = 0
set los1_v = -20e-9
set his1_v = 30e-9
set los0_v = -20e-9
set his0_v = 30e-9
set loh1_v = -20e-9
set hih1_v = 30e-9
set loh0_v = -20e-9
set hih0_v = 30e-9
set oks1_v = 0
set oks0_v = 0
set okh1_v = 0
set okh0_v = 0

repeat 12
  let mids1 = ($los1_v + $his1_v)/2
  let mids0 = ($los0_v + $his0_v)/2
  let midh1 = ($loh1_v + $hih1_v)/2
  let midh0 = ($loh0_v + $hih0_v)/2
  set mids1_v = "$&mids1"
  set mids0_v = "$&mids0"
  set midh1_v = "$&midh1"
  set midh0_v = "$&midh0"
  alterparam ts1 = $mids1_v
  alterparam ts0 = $mids0_v
  alterparam th1 = $midh1_v
  alterparam th0 = $midh0_v
  reset
  * Trials near the capture boundary leave a register close to metastable,
  * and some of them stopped at the clock edge with a 2 ns step ceiling.
  * A 0.5 ns ceiling carried them.
  tran 2n 150n 0 0.5n

  * A stopped trial leaves stale measures behind, so it voids the run.
  let tend = 0
  let tend = time[length(time) - 1]
  if tend < 149.9e-9
    set stopped_v = 1
  end

  let half = v(vdda)[0]/2
  meas tran vs1 find v(qs1) at=149n
  meas tran vs0 find v(qs0) at=149n
  meas tran vh1 find v(qh1) at=149n
  meas tran vh0 find v(qh0) at=149n
  if vs1 gt half
    set his1_v = $mids1_v
    set oks1_v = 1
  else
    set los1_v = $mids1_v
  end
  if vs0 lt half
    set his0_v = $mids0_v
    set oks0_v = 1
  else
    set los0_v = $mids0_v
  end
  if vh1 gt half
    set hih1_v = $midh1_v
    set okh1_v = 1
  else
    set loh1_v = $midh1_v
  end
  if vh0 lt half
    set hih0_v = $midh0_v
    set okh0_v = 1
  else
    set loh0_v = $midh0_v
  end
  destroy all
end

* A search that never captured the right value has no figure.
let ok = $oks1_v * $oks0_v * $okh1_v * $okh0_v
if $stopped_v eq 0 and ok eq 1
  let setup = 1e9*max($his1_v, $his0_v)
  let hold  = 1e9*max($hih1_v, $hih0_v)
  let sr = 1e9*$his1_v
  let sf = 1e9*$his0_v
  let hr = 1e9*$hih1_v
  let hf = 1e9*$hih0_v
  * Pins launched on the falling edge leave half the 1 us period each side.
  let setup_slack = 500 - setup
  let hold_slack = 500 - hold
  echo "setup_ns = $&setup"
  echo "hold_ns = $&hold"
  echo "setup_slack_ns = $&setup_slack"
  echo "hold_slack_ns = $&hold_slack"
  echo "setup_rise_ns = $&sr"
  echo "setup_fall_ns = $&sf"
  echo "hold_rise_ns = $&hr"
  echo "hold_fall_ns = $&hf"
else
  echo "pins: a trial stopped or a register never captured, no figure printed"
end
.endc

.end
