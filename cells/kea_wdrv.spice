* ----------------------------------------------------------------------------
* kea_wdrv.spice   static write bitline driver on VDDA
* ----------------------------------------------------------------------------
.subckt kea_wdrv d we wbl wblb vdda vss

* data inverter
xdp  db   d   vdda vdda sg13_lv_pmos w=0.15u l=0.13u  $ minimum, drives two gates only
xdn  db   d   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum

* WBL = NAND(WE, not D)
xap  wbl  we  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u  $ restores the bitline well inside 50 ns
xbp  wbl  db  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u  $ as xap
xan  wbl  we  mid  vss  sg13_lv_nmos w=0.6u  l=0.13u  $ wide stack holds the low bitline near ground
xbn  mid  db  vss  vss  sg13_lv_nmos w=0.6u  l=0.13u  $ as xan

* WBLB = NAND(WE, D)
xcp  wblb we  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u  $ as xap
xdpb wblb d   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u  $ as xap
xcn  wblb we  midb vss  sg13_lv_nmos w=0.6u  l=0.13u  $ as xan
xen  midb d   vss  vss  sg13_lv_nmos w=0.6u  l=0.13u  $ as xan
.ends kea_wdrv
