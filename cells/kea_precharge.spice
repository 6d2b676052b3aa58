* ----------------------------------------------------------------------------
* kea_precharge.spice   read bitline precharge to VDDA
* ----------------------------------------------------------------------------
.subckt kea_precharge rbl pre vdda

xpc rbl pre vdda vdda sg13_lv_pmos w=0.5u l=0.13u  $ restores RBL well inside 100 ns at ss 0 C
.ends kea_precharge
