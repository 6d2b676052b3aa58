* schematic array, a kea_bitcell mentioned before the array too
.subckt kea_bitcell wbl wblb wwl rbl rwl foot vvdd vdda vss
X0 xr0c0_q qb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
.subckt kea_array wbl0 wblb0 wwl0 rbl0 rwl0 foot0 vvdd0 vdda vss
xr0c0 wbl0 wblb0 wwl0 rbl0 rwl0 foot0 vvdd0 vdda vss kea_bitcell
.ends
