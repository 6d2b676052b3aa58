* ----------------------------------------------------------------------------
* kea_dff.spice   static master-slave register on VDDA
* ----------------------------------------------------------------------------
.subckt kea_dff d ck ckb q qb vdda vss

* master, transparent while CK is low
xnm1 d    ckb  m1   vss  sg13_lv_nmos w=0.15u l=0.13u
xpm1 d    ck   m1   vdda sg13_lv_pmos w=0.15u l=0.13u
xpm2 m2   m1   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u   $ drives the slave gate and its keeper
xnm2 m2   m1   vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* master keeper
* Clocked, so it is cut off while the input gate is open and never fights it.
* The clock devices sit at the rails. While the latch holds, they tie each
* stack node to its rail, where a clock device next to the storage node left
* it held only through an nMOS passing a high level, and the solver diverged there.
xpm4 pm   ckb  vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpm3 m1   m2   pm   vdda sg13_lv_pmos w=0.15u l=0.13u
xnm3 m1   m2   nm   vss  sg13_lv_nmos w=0.15u l=0.13u
xnm4 nm   ck   vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* slave, transparent while CK is high
* QB is the slave node itself. A separate complement inverter would leave an
* unloaded output on every data register, which the solver handles badly.
xns1 m2   ck   qb   vss  sg13_lv_nmos w=0.15u l=0.13u
xps1 m2   ckb  qb   vdda sg13_lv_pmos w=0.15u l=0.13u
xps2 q    qb   vdda vdda sg13_lv_pmos w=0.6u  l=0.13u   $ q fans out to the decoder or column
xns2 q    qb   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* slave keeper, clock devices at the rails as in the master
xps4 ps   ck   vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xps3 qb   q    ps   vdda sg13_lv_pmos w=0.15u l=0.13u
xns3 qb   q    ns   vss  sg13_lv_nmos w=0.15u l=0.13u
xns4 ns   ckb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
.ends kea_dff
