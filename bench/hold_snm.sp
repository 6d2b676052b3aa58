* hold_snm: Seevinck hold static noise margin of one kea_bitcell
* ----------------------------------------------------------------------------
* hold_snm.sp   Seevinck hold margin of one bit cell
* ----------------------------------------------------------------------------
* The cell is intact: WWL low, VVDD = VDDA, WBL, WBLB and RBL at VDDA, RWL low, FOOT at VDDA.
* A voltage source forces the internal node Q while QB is read, then forces QB while Q
* is read; each source reaches its node through a resistor that is 1 mOhm while it forces
* and 1e18 Ohm while it is out. Both sweeps are written to files in the run folder, and
* scripts/snm.tcl (the bench's post) prints snm_mv from them. The deck prints the two
* trip points (the forced level at which the read node crosses VDDA/2) beside it.
.include ../cells/kea_bitcell.spice
.param vdd=0.4

vdda vdda 0 {vdd}
vvdd vvdd 0 {vdd}
vwbl  wbl  0 {vdd}
vwblb wblb 0 {vdd}
vwwl wwl 0 0
vrbl rbl 0 {vdd}
vrwl rwl 0 0
vfoot foot 0 {vdd}
x1 wbl wblb wwl rbl rwl foot vvdd vdda 0 kea_bitcell

vfq fq 0 0
rfq fq x1.q 1e-3
vfqb fqb 0 0
rfqb fqb x1.qb 1e18

.control
set wr_singlescale
set wr_vecnames
op
let vd = v(vdda)
set vdv = "$&vd"
let vhalf = vd/2
set vh = "$&vhalf"
* sweep 1: force Q, read QB
dc vfq 0 $vdv 1m
meas dc trip_q when v(x1.qb)=$vh cross=1
wrdata snm_force_q.dat v(x1.qb)
* sweep 2: force QB, read Q
alter rfq resistance = 1e18
alter rfqb resistance = 1e-3
dc vfqb 0 $vdv 1m
meas dc trip_qb when v(x1.q)=$vh cross=1
wrdata snm_force_qb.dat v(x1.q)
.endc
