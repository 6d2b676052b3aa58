* ----------------------------------------------------------------------------
* kea_sense.spice   StrongARM read comparator with SR latch
* ----------------------------------------------------------------------------
.subckt kea_sense rbl vref sae q qb vdda vss

* tail and input pair
xtail tail sae  vss  vss  sg13_lv_nmos w=1u    l=0.13u  $ fast pull-down of both branches at ss 0 C
xinr  nodr rbl  tail vss  sg13_lv_nmos w=2u    l=0.5u   $ large area for offset well under 50 mV
xinv  nodv vref tail vss  sg13_lv_nmos w=2u    l=0.5u   $ matched to xinr

* regenerative pair
xnr   outr outv nodr vss  sg13_lv_nmos w=1u    l=0.3u   $ latch offset dominated at ff 0.8 V with shorter L
xnv   outv outr nodv vss  sg13_lv_nmos w=1u    l=0.3u   $ matched to xnr
xpr   outr outv vdda vdda sg13_lv_pmos w=0.6u  l=0.3u   $ long L for matching, restores the losing side
xpv   outv outr vdda vdda sg13_lv_pmos w=0.6u  l=0.3u   $ matched to xpr

* reset to VDDA while SAE is low
xrr   outr sae  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u  $ resets outr within the SAE low phase
xrv   outv sae  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u  $ matched to xrr
xrdr  nodr sae  vdda vdda sg13_lv_pmos w=0.15u l=0.13u  $ minimum, clears the history on nodr
xrdv  nodv sae  vdda vdda sg13_lv_pmos w=0.15u l=0.13u  $ minimum, clears the history on nodv

* SR latch, Q set by outv low
xq1p  q    outv vdda vdda sg13_lv_pmos w=0.15u l=0.13u  $ minimum, loads are shifter gates only
xq2p  q    qb   vdda vdda sg13_lv_pmos w=0.15u l=0.13u  $ minimum
xq1n  q    outv qm   vss  sg13_lv_nmos w=0.3u  l=0.13u  $ double width for the two-high stack
xq2n  qm   qb   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ double width for the two-high stack
xb1p  qb   outr vdda vdda sg13_lv_pmos w=0.15u l=0.13u  $ minimum, loads are shifter gates only
xb2p  qb   q    vdda vdda sg13_lv_pmos w=0.15u l=0.13u  $ minimum
xb1n  qb   outr qbm  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ double width for the two-high stack
xb2n  qbm  q    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ double width for the two-high stack
.ends kea_sense
