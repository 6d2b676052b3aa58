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
xrs_wl  rbl rwl mid  vss  sg13_lv_nmos w=0.3u l=0.13u    $ double width for the weak-cell read current
xrs_dat mid qbb foot vss  sg13_lv_nmos w=0.3u l=0.13u
.ends kea_bitcell
