* ----------------------------------------------------------------------------
* kea_wire.spice   estimated wire load of a periphery net
* ----------------------------------------------------------------------------
* Set um to the routed length. 0.25 fF/um is the extracted array's own row
* line (rwl0 27.8 fF, wwl0 26.5 fF over 112.6 um).
.subckt kea_wire net vss um=0

cwire net vss {um*0.25f}
.ends kea_wire
