* ----------------------------------------------------------------------------
* kea_vrefcap.spice   VREF decoupling capacitor
* ----------------------------------------------------------------------------
.subckt kea_vrefcap vref vss

xcap vref vss cap_cmim w=26u l=26u   $ about 1 pF, 16 comparators move VREF by about 1 mV
.ends kea_vrefcap
