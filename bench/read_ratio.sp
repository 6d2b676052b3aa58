* read_ratio: read current of the accessed kea_bitcell against the leakage of 15 unaccessed
* ----------------------------------------------------------------------------
* read_ratio.sp   read current against the leakage of 15 cells
* ----------------------------------------------------------------------------
* cells on its bitline, with RBL held at VREF = VDDA - 0.15 V.
* xa (accessed): Q = 1, RWL high, FOOT at 0. Unaccessed: RWL low, FOOT at VDDA, WWL low.
* The worst data of an unaccessed cell is found by giving it both: xu1..xu15 hold Q = 1 and
* xz1..xz15 hold Q = 0, each on RBL through its own 0 V source, so every current is signed
* and per cell (positive flows from RBL into the cell). The deck prints i_read and both
* leak sums; scripts/read_ratio.tcl (the bench's post) picks the larger leak and prints
* ratio_db = 20 log10 (i_read / i_leak) beside the two currents.
.include ../cells/kea_bitcell.spice
.param vdd=0.6
.option gmin=1e-18 abstol=1e-18

vdda vdda 0 {vdd}
vref rbl 0 {vdd - 0.15}
vwbl wbl 0 {vdd}
vwwl wwl 0 0
vrwla rwla 0 {vdd}
vfoota foota 0 0
vrwlu rwlu 0 0
vfootu footu 0 {vdd}

* accessed cell, Q = 1
va rbl ra 0
xa wbl wbl wwl ra rwla foota vdda vdda 0 kea_bitcell
.nodeset v(xa.q)={vdd} v(xa.qb)=0

* unaccessed cells holding 1
vu1 rbl ru1 0
xu1 wbl wbl wwl ru1 rwlu footu vdda vdda 0 kea_bitcell
vu2 rbl ru2 0
xu2 wbl wbl wwl ru2 rwlu footu vdda vdda 0 kea_bitcell
vu3 rbl ru3 0
xu3 wbl wbl wwl ru3 rwlu footu vdda vdda 0 kea_bitcell
vu4 rbl ru4 0
xu4 wbl wbl wwl ru4 rwlu footu vdda vdda 0 kea_bitcell
vu5 rbl ru5 0
xu5 wbl wbl wwl ru5 rwlu footu vdda vdda 0 kea_bitcell
vu6 rbl ru6 0
xu6 wbl wbl wwl ru6 rwlu footu vdda vdda 0 kea_bitcell
vu7 rbl ru7 0
xu7 wbl wbl wwl ru7 rwlu footu vdda vdda 0 kea_bitcell
vu8 rbl ru8 0
xu8 wbl wbl wwl ru8 rwlu footu vdda vdda 0 kea_bitcell
vu9 rbl ru9 0
xu9 wbl wbl wwl ru9 rwlu footu vdda vdda 0 kea_bitcell
vu10 rbl ru10 0
xu10 wbl wbl wwl ru10 rwlu footu vdda vdda 0 kea_bitcell
vu11 rbl ru11 0
xu11 wbl wbl wwl ru11 rwlu footu vdda vdda 0 kea_bitcell
vu12 rbl ru12 0
xu12 wbl wbl wwl ru12 rwlu footu vdda vdda 0 kea_bitcell
vu13 rbl ru13 0
xu13 wbl wbl wwl ru13 rwlu footu vdda vdda 0 kea_bitcell
vu14 rbl ru14 0
xu14 wbl wbl wwl ru14 rwlu footu vdda vdda 0 kea_bitcell
vu15 rbl ru15 0
xu15 wbl wbl wwl ru15 rwlu footu vdda vdda 0 kea_bitcell
.nodeset v(xu1.q)={vdd} v(xu1.qb)=0 v(xu2.q)={vdd} v(xu2.qb)=0 v(xu3.q)={vdd} v(xu3.qb)=0
.nodeset v(xu4.q)={vdd} v(xu4.qb)=0 v(xu5.q)={vdd} v(xu5.qb)=0 v(xu6.q)={vdd} v(xu6.qb)=0
.nodeset v(xu7.q)={vdd} v(xu7.qb)=0 v(xu8.q)={vdd} v(xu8.qb)=0 v(xu9.q)={vdd} v(xu9.qb)=0
.nodeset v(xu10.q)={vdd} v(xu10.qb)=0 v(xu11.q)={vdd} v(xu11.qb)=0 v(xu12.q)={vdd} v(xu12.qb)=0
.nodeset v(xu13.q)={vdd} v(xu13.qb)=0 v(xu14.q)={vdd} v(xu14.qb)=0 v(xu15.q)={vdd} v(xu15.qb)=0

* unaccessed cells holding 0
vz1 rbl rz1 0
xz1 wbl wbl wwl rz1 rwlu footu vdda vdda 0 kea_bitcell
vz2 rbl rz2 0
xz2 wbl wbl wwl rz2 rwlu footu vdda vdda 0 kea_bitcell
vz3 rbl rz3 0
xz3 wbl wbl wwl rz3 rwlu footu vdda vdda 0 kea_bitcell
vz4 rbl rz4 0
xz4 wbl wbl wwl rz4 rwlu footu vdda vdda 0 kea_bitcell
vz5 rbl rz5 0
xz5 wbl wbl wwl rz5 rwlu footu vdda vdda 0 kea_bitcell
vz6 rbl rz6 0
xz6 wbl wbl wwl rz6 rwlu footu vdda vdda 0 kea_bitcell
vz7 rbl rz7 0
xz7 wbl wbl wwl rz7 rwlu footu vdda vdda 0 kea_bitcell
vz8 rbl rz8 0
xz8 wbl wbl wwl rz8 rwlu footu vdda vdda 0 kea_bitcell
vz9 rbl rz9 0
xz9 wbl wbl wwl rz9 rwlu footu vdda vdda 0 kea_bitcell
vz10 rbl rz10 0
xz10 wbl wbl wwl rz10 rwlu footu vdda vdda 0 kea_bitcell
vz11 rbl rz11 0
xz11 wbl wbl wwl rz11 rwlu footu vdda vdda 0 kea_bitcell
vz12 rbl rz12 0
xz12 wbl wbl wwl rz12 rwlu footu vdda vdda 0 kea_bitcell
vz13 rbl rz13 0
xz13 wbl wbl wwl rz13 rwlu footu vdda vdda 0 kea_bitcell
vz14 rbl rz14 0
xz14 wbl wbl wwl rz14 rwlu footu vdda vdda 0 kea_bitcell
vz15 rbl rz15 0
xz15 wbl wbl wwl rz15 rwlu footu vdda vdda 0 kea_bitcell
.nodeset v(xz1.q)=0 v(xz1.qb)={vdd} v(xz2.q)=0 v(xz2.qb)={vdd} v(xz3.q)=0 v(xz3.qb)={vdd}
.nodeset v(xz4.q)=0 v(xz4.qb)={vdd} v(xz5.q)=0 v(xz5.qb)={vdd} v(xz6.q)=0 v(xz6.qb)={vdd}
.nodeset v(xz7.q)=0 v(xz7.qb)={vdd} v(xz8.q)=0 v(xz8.qb)={vdd} v(xz9.q)=0 v(xz9.qb)={vdd}
.nodeset v(xz10.q)=0 v(xz10.qb)={vdd} v(xz11.q)=0 v(xz11.qb)={vdd} v(xz12.q)=0 v(xz12.qb)={vdd}
.nodeset v(xz13.q)=0 v(xz13.qb)={vdd} v(xz14.q)=0 v(xz14.qb)={vdd} v(xz15.q)=0 v(xz15.qb)={vdd}

.control
op
let i_read = i(va)
let i_leak_q1 = i(vu1)+i(vu2)+i(vu3)+i(vu4)+i(vu5)+i(vu6)+i(vu7)+i(vu8)+i(vu9)+i(vu10)+i(vu11)+i(vu12)+i(vu13)+i(vu14)+i(vu15)
let i_leak_q0 = i(vz1)+i(vz2)+i(vz3)+i(vz4)+i(vz5)+i(vz6)+i(vz7)+i(vz8)+i(vz9)+i(vz10)+i(vz11)+i(vz12)+i(vz13)+i(vz14)+i(vz15)
* every cell must hold its data by more than half of VDDA
let half = v(vdda) / 2
let data_ok = v(xa.q) - v(xa.qb) gt half
let data_ok = data_ok * (v(xu1.q) - v(xu1.qb) gt half) * (v(xz1.qb) - v(xz1.q) gt half)
let data_ok = data_ok * (v(xu2.q) - v(xu2.qb) gt half) * (v(xz2.qb) - v(xz2.q) gt half)
let data_ok = data_ok * (v(xu3.q) - v(xu3.qb) gt half) * (v(xz3.qb) - v(xz3.q) gt half)
let data_ok = data_ok * (v(xu4.q) - v(xu4.qb) gt half) * (v(xz4.qb) - v(xz4.q) gt half)
let data_ok = data_ok * (v(xu5.q) - v(xu5.qb) gt half) * (v(xz5.qb) - v(xz5.q) gt half)
let data_ok = data_ok * (v(xu6.q) - v(xu6.qb) gt half) * (v(xz6.qb) - v(xz6.q) gt half)
let data_ok = data_ok * (v(xu7.q) - v(xu7.qb) gt half) * (v(xz7.qb) - v(xz7.q) gt half)
let data_ok = data_ok * (v(xu8.q) - v(xu8.qb) gt half) * (v(xz8.qb) - v(xz8.q) gt half)
let data_ok = data_ok * (v(xu9.q) - v(xu9.qb) gt half) * (v(xz9.qb) - v(xz9.q) gt half)
let data_ok = data_ok * (v(xu10.q) - v(xu10.qb) gt half) * (v(xz10.qb) - v(xz10.q) gt half)
let data_ok = data_ok * (v(xu11.q) - v(xu11.qb) gt half) * (v(xz11.qb) - v(xz11.q) gt half)
let data_ok = data_ok * (v(xu12.q) - v(xu12.qb) gt half) * (v(xz12.qb) - v(xz12.q) gt half)
let data_ok = data_ok * (v(xu13.q) - v(xu13.qb) gt half) * (v(xz13.qb) - v(xz13.q) gt half)
let data_ok = data_ok * (v(xu14.q) - v(xu14.qb) gt half) * (v(xz14.qb) - v(xz14.q) gt half)
let data_ok = data_ok * (v(xu15.q) - v(xu15.qb) gt half) * (v(xz15.qb) - v(xz15.q) gt half)
print i_read i_leak_q1 i_leak_q0 data_ok
.endc
