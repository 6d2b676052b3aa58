* ----------------------------------------------------------------------------
* kea_rowdrv.spice   wordline, foot and header drivers of one row
* ----------------------------------------------------------------------------
.subckt kea_rowdrv row w1 w2 r1 r2 wwl rwl foot vvdd vdda vss

* header, off while row and W1
xph1 hdrn row vdda vdda sg13_lv_pmos w=0.15u l=0.13u   $ NAND2, minimum
xph2 hdrn w1  vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnh1 hdrn row nh   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnh2 nh   w1  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xphi hdr  hdrn vdda vdda sg13_lv_pmos w=0.6u l=0.3u    $ turns the header off well ahead of WWL, long L for standby
xnhi hdr  hdrn vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xhead vvdd hdr vdda vdda sg13_lv_pmos w=0.6u l=0.13u   $ carries only 16 cells of leakage and restore

* write wordline, row and W2
xpw1 wwln row vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpw2 wwln w2  vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnw1 wwln row nw   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnw2 nw   w2  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpwi wwl  wwln vdda vdda sg13_lv_pmos w=1.2u l=0.3u    $ 32 access gates and row wire, long L for standby
xnwi wwl  wwln vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* read wordline, row and R2
xpr1 rwln row vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr2 rwln r2  vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr1 rwln row nr   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr2 nr   r2  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpri rwl  rwln vdda vdda sg13_lv_pmos w=1.2u l=0.3u    $ 20 read-stack gates and row wire, long L for standby
xnri rwl  rwln vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* foot, low while row and R1
xpf1 footn row vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpf2 footn r1  vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnf1 footn row nf   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnf2 nf    r1  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpfi foote footn vdda vdda sg13_lv_pmos w=0.3u l=0.3u   $ pre-driver of the wide foot nMOS, long L for standby
xnfi foote footn vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpfo foot foote vdda vdda sg13_lv_pmos w=0.6u l=0.13u   $ restores the foot, no DC load
xnfo foot foote vss  vss  sg13_lv_nmos w=3u   l=0.13u   $ sinks 20 conducting stacks, small lift
.ends kea_rowdrv
