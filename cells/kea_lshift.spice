* ----------------------------------------------------------------------------
* kea_lshift.spice   VDDA to VDDH cross-coupled level shifter
* ----------------------------------------------------------------------------
.subckt kea_lshift in inb out vddh vss

* input pair
xni   outb in   vss  vss  sg13_lv_nmos w=0.75u l=0.13u  $ beats the on pMOS at sf 0 C, 0.5u fails at 3 sigma
xnib  outt inb  vss  vss  sg13_lv_nmos w=0.75u l=0.13u  $ matched to xni, width bounds the off leakage

* cross-coupled load
xpi   outb outt vddh vddh sg13_lv_pmos w=0.15u l=2u     $ long L so the input pair wins at 0.6 V gate drive
xpib  outt outb vddh vddh sg13_lv_pmos w=0.15u l=2u     $ matched to xpi

* output inverter
xop   out  outb vddh vddh sg13_lv_pmos w=0.3u  l=0.5u   $ L above minimum to cut off leakage at ff 70 C
xon   out  outb vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, 10 fF pin has no tight edge
.ends kea_lshift
