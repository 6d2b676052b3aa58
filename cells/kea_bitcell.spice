* ----------------------------------------------------------------------------
* kea_bitcell.spice   10T cell with buffered read port
* ----------------------------------------------------------------------------
.subckt kea_bitcell wbl wblb wwl rbl rwl foot vvdd vdda vss

* storage core on the row supply
xpu_q   q   qb  vvdd vdda sg13_lv_pmos w=0.15u l=0.6u    $ long L leaks less here; the saving pays for the access
xpu_qb  qb  q   vvdd vdda sg13_lv_pmos w=0.15u l=0.6u
xpd_q   q   qb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u   $ minimum L, longer nMOS leak more here
xpd_qb  qb  q   vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* write access
xax_q   wbl  wwl q   vss  sg13_lv_nmos w=0.36u l=0.16u   $ 2.5 times the current of 0.13u at ss, 0 C
xax_qb  wblb wwl qb  vss  sg13_lv_nmos w=0.36u l=0.16u

* read buffer inverter on the array supply
xbp     qbb qb  vdda vdda sg13_lv_pmos w=0.15u l=0.13u   $ only gates load qbb
xbn     qbb qb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* read stack to the row foot
* Four times the gate area of a 0.3/0.13 um stack halves the threshold spread,
* and the long channel loses the steep length dependence of the short one. At
* 0.92 um the stack carries 0.94 times the old current at tt, 1.8 times at ss,
* 0 C and 0.55 times at ff, 70 C, which keeps the foot lift of 20 stacks under
* the old worst (54 against 59 mV).
xrs_wl  rbl rwl mid  vss  sg13_lv_nmos w=0.17u l=0.92u   $ 4x area, current near the 0.3/0.13 stack at tt
xrs_dat mid qbb foot vss  sg13_lv_nmos w=0.17u l=0.92u   $ same as xrs_wl, so both share the spread
.ends kea_bitcell
