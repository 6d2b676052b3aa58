kea_lowrail level shifter bench
* ----------------------------------------------------------------------------
* lshift.sp   level shifter delay and VDDH leakage
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and stimulus
* ============================================================================
vvdda  vdda 0 {vdd}
vvddh  vddh 0 {vddh}

vstim  stim 0 pwl(0 0  100n 0  101n {vdd}  1100n {vdd}  1101n 0)
rstim  stim drive 1k

* ============================================================================
* VDDA inverter pair
* ============================================================================
xd1p inb  drive vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xd1n inb  drive 0    0    sg13_lv_nmos w=0.15u l=0.13u
xd2p in   inb   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xd2n in   inb   0    0    sg13_lv_nmos w=0.15u l=0.13u

* ============================================================================
* Shifter under test
* ============================================================================
xdut in inb out vddh 0 kea_lshift
cload out 0 10f

.tran 0.1n 2000n

* ============================================================================
* Figures
* ============================================================================
.meas tran t_rise trig v(inb) val={vdd/2} fall=1 targ v(out) val={vddh/2} rise=1
.meas tran t_fall trig v(inb) val={vdd/2} rise=1 targ v(out) val={vddh/2} fall=1
.meas tran i_high avg i(vvddh) from=900n  to=1100n
.meas tran i_low  avg i(vvddh) from=1800n to=2000n
.meas tran delay_ns param='max(t_rise, t_fall)*1e9'
.meas tran leak_na  param='max(-i_high, -i_low)*1e9'

.end
