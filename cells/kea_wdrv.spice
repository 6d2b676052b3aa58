* ----------------------------------------------------------------------------
* kea_wdrv.spice   clocked tri-state write bitline driver on VDDA
* ----------------------------------------------------------------------------
.subckt kea_wdrv d we ck ckb wbl wblb vdda vss

* data inverter
xdp  db   d    vdda vdda sg13_lv_pmos w=0.15u l=0.13u  $ minimum, drives two gates only
xdn  db   d    vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum

* drive enable, WE while CK is high
* The registered WE stays 1 after a write until the next edge, so the clock
* gates it here. Both bitlines are released whenever CK is low, and keep
* their floating level in idle and retention, whatever the last access was.
* The pull-down enable is a series stack, because an inverter of WDEN added
* 0.35 nA a column through its off pMOS at ff, 0.4 V.
xgp1 wden we   vdda vdda sg13_lv_pmos w=0.15u l=0.13u  $ NAND2
xgp2 wden ck   vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xgn1 wden we   gn   vss  sg13_lv_nmos w=0.3u  l=0.13u  $ two-high stack, doubled
xgn2 gn   ck   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* read hold, CK high with WE low
* During a read both bitlines are tied to ground, and NEN follows through
* its conducting data nMOS. Every node of the driver then has a DC path.
xhp1 hp   ckb  vdda vdda sg13_lv_pmos w=0.3u  l=0.3u   $ NOR2, clock device at the rail; long L for standby
xhp2 hold we   hp   vdda sg13_lv_pmos w=0.3u  l=0.3u
xhn1 hold ckb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum
xhn2 hold we   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xhb  wbl  hold  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, holds against cell leakage only
xhc  wblb hold  vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* shared enables at the rails
* The two data devices of each side share one enable. PEN is pulled to ground
* between writes, because a data pMOS with its gate low passes almost nothing
* near ground and left PEN held by off devices alone.
xpe  pen  wden vdda vdda sg13_lv_pmos w=0.6u  l=0.13u  $ two-high pull-up, as strong as one 0.3 um pMOS
xpt  pen  wden vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, holds PEN against the leakage of xpe
xne  nen  we   ne   vss  sg13_lv_nmos w=1.2u  l=0.13u  $ two-high pull-down, with xnk and the data nMOS a three-high stack as strong as xpe
xnk  ne   ck   vss  vss  sg13_lv_nmos w=1.2u  l=0.13u  $ clock device at the rail

* WBL follows D
xbp  wbl  db  pen  vdda sg13_lv_pmos w=0.6u  l=0.13u  $ as xpe
xbn  wbl  db  nen  vss  sg13_lv_nmos w=0.6u  l=0.13u  $ as xne

* WBLB follows DB
xcp  wblb d   pen  vdda sg13_lv_pmos w=0.6u  l=0.13u  $ as xpe
xcn  wblb d   nen  vss  sg13_lv_nmos w=0.6u  l=0.13u  $ as xne
.ends kea_wdrv
