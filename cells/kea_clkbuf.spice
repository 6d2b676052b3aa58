* ----------------------------------------------------------------------------
* kea_clkbuf.spice   clock pin buffer and register clock phases
* ----------------------------------------------------------------------------
.subckt kea_clkbuf clk ck ckb vdda vss

* CKB straight from the pin
* The pin is driven at VDDH levels through 1 kOhm, so this stage can be wide
* and the nMOS has twice the gate drive of a VDDA stage. Its pMOS is off hard
* while the pin is high.
xp1  ckb clk  vdda vdda sg13_lv_pmos w=4u    l=0.13u   $ 84 register gates and the CK stage
xn1  ckb clk  vss  vss  sg13_lv_nmos w=1u    l=0.13u

* CK from CKB
* One strong stage, so that CK follows CKB within a fraction of a nanosecond
* and the window in which both latches pass through their nMOS stays short.
xp2  ck  ckb  vdda vdda sg13_lv_pmos w=6u    l=0.13u   $ 84 register gates and the timing input
xn2  ck  ckb  vss  vss  sg13_lv_nmos w=3u    l=0.13u
.ends kea_clkbuf
