* cells without the array
.subckt kea_bitcell wbl wblb wwl rbl rwl foot vvdd vdda vss
X0 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
