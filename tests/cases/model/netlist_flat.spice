* extracted array, two devices of cell r0c0
.subckt kea_bitcell wbl wblb wwl rbl rwl foot vvdd vdda vss
X0 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
.subckt kea_array wbl0 rbl0 rwl0 foot0 vdda vss
X15 xr0c0_q wwl0 wbl0 vss sg13_lv_nmos w=0.36u l=0.16u
X576 xr0c0_qbb xr0c0_qb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
