* ----------------------------------------------------------------------------
* kea_dff.spice   static master-slave register on VDDA
* ----------------------------------------------------------------------------
.subckt kea_dff d clk q qb vdda vss

* local clock phases
xpc1 clkb clk  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u   $ minimum pair, loads are four gates
xnc1 clkb clk  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpc2 clki clkb vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnc2 clki clkb vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* master, transparent while CLK is low
xnm1 d    clkb m1   vss  sg13_lv_nmos w=0.15u l=0.13u   $ input gate, minimum
xpm1 d    clki m1   vdda sg13_lv_pmos w=0.15u l=0.13u
xpm2 m2   m1   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnm2 m2   m1   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpm3 m3   m2   vdda vdda sg13_lv_pmos w=0.15u l=0.2u    $ weak keeper, loses to the input gate
xnm3 m3   m2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xnm4 m3   clki m1   vss  sg13_lv_nmos w=0.15u l=0.13u
xpm4 m3   clkb m1   vdda sg13_lv_pmos w=0.15u l=0.13u

* slave, transparent while CLK is high
xns1 m2   clki s1   vss  sg13_lv_nmos w=0.15u l=0.13u
xps1 m2   clkb s1   vdda sg13_lv_pmos w=0.15u l=0.13u
xps2 q    s1   vdda vdda sg13_lv_pmos w=0.6u  l=0.13u   $ q fans out to the decoder or column
xns2 q    s1   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xps3 s3   q    vdda vdda sg13_lv_pmos w=0.15u l=0.2u    $ weak keeper
xns3 s3   q    vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xns4 s3   clkb s1   vss  sg13_lv_nmos w=0.15u l=0.13u
xps4 s3   clki s1   vdda sg13_lv_pmos w=0.15u l=0.13u

* complement output
xpo  qb   q    vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xno  qb   q    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
.ends kea_dff
