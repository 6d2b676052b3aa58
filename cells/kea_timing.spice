* ----------------------------------------------------------------------------
* kea_timing.spice   row enables and sense enable
* ----------------------------------------------------------------------------
.subckt kea_timing ck ckb we web rblr w1 w2 r1 r2 pre sae vdda vss

* decode replica
* A register's slave gate passing a one and its output stage, a predecode
* NAND and a row NAND, each in the real cells' sizes, then two more stages as
* margin. The chain inverts an even number of times, so WLEN is CK with a
* late rise. Each node carries the gate load of its real counterpart.
xnd1  vdda ck   d2   vss  sg13_lv_nmos w=0.15u l=0.13u   $ register slave gate
xpd1  vdda ckb  d2   vdda sg13_lv_pmos w=0.15u l=0.13u
xnd2  d2   ckb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u   $ clears D2 while CK is low, no floating node
xpd3  d3   d2   vdda vdda sg13_lv_pmos w=0.6u  l=0.13u   $ register output stage
xnd3  d3   d2   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpd4  d4   d3   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u   $ predecode NAND, series side active
xnd4  d4   d3   nd4  vss  sg13_lv_nmos w=0.3u  l=0.13u
xnd4s nd4  vdda vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpd5  d5   d4   vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xnd5  d5   d4   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpd6  d6   d5   vdda vdda sg13_lv_pmos w=0.15u l=0.13u   $ row NAND
xnd6  d6   d5   nd6  vss  sg13_lv_nmos w=0.3u  l=0.13u
xnd6s nd6  vdda vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpd7  d7   d6   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnd7  d7   d6   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpd8  d8   d7   vdda vdda sg13_lv_pmos w=0.15u l=0.13u   $ margin, three slow stages
xnd8  d8   d7   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpg9  d9   d8   vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xng9  d9   d8   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpg10 d10  d9   vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xng10 d10  d9   vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* replica fan-out loads
xpc2l vdda d2   vdda vdda sg13_lv_pmos w=0.6u  l=0.13u   $ two predecode NANDs on the slave node
xnc2l vss  d2   vss  vss  sg13_lv_nmos w=0.6u  l=0.13u
xpc3l vdda d3   vdda vdda sg13_lv_pmos w=0.45u l=0.13u   $ second predecode NAND and keeper
xnc3l vss  d3   vss  vss  sg13_lv_nmos w=0.45u l=0.13u
xpc5l vdda d5   vdda vdda sg13_lv_pmos w=0.45u l=0.13u   $ three more row NANDs
xnc5l vss  d5   vss  vss  sg13_lv_nmos w=0.9u  l=0.13u
xpc7l vdda d7   vdda vdda sg13_lv_pmos w=0.45u l=0.13u   $ four row-driver NANDs
xnc7l vss  d7   vss  vss  sg13_lv_nmos w=1.05u l=0.13u

* replica wire, the same estimates as the lines copied
xwd5  d5   vss  kea_wire um=43.2   $ predecode line along 16 rows of 2.70 um
xwd6  d6   vss  kea_wire um=20     $ row select across the row driver

* WLEN, falls at once with CK
xpe1 wlenn ck  vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpe2 wlenn d10 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xne1 wlenn ck  ne   vss  sg13_lv_nmos w=0.3u  l=0.13u
xne2 ne    d10 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpe3 wlen wlenn vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xne3 wlen wlenn vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* WLEN delayed by four stages
* Header and foot move first, wordlines follow, and on the way down the
* header is back on before WWL falls.
xpl1 l1 wlen vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnl1 l1 wlen vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpl2 l2 l1   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnl2 l2 l1   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpl3 l3 l2   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnl3 l3 l2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpl4 wlend l3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xnl4 wlend l3 vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* W1, header window
xpa1 w1n wlen vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpa2 w1n we   vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xna1 w1n wlen na   vss  sg13_lv_nmos w=0.3u  l=0.13u
xna2 na  we   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpa3 w1  w1n  vdda vdda sg13_lv_pmos w=0.6u  l=0.13u   $ 16 driver gates and column wire
xna3 w1  w1n  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* W2, write wordline window
xpb1 w2n wlend vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpb2 w2n we    vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnb1 w2n wlend nb   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnb2 nb  we    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpb3 w2  w2n   vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xnb3 w2  w2n   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* R1, foot and precharge window, WLEN or its delay, reads only
xpc1 c1  wlen  pc   vdda sg13_lv_pmos w=0.6u  l=0.13u   $ NOR2, two-high pMOS doubled
xpc2 pc  wlend vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xnc1 c1  wlen  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xnc2 c1  wlend vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpc3 r1n c1    pr   vdda sg13_lv_pmos w=0.6u  l=0.13u
xpc4 pr  we    vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xnc3 r1n c1    vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xnc4 r1n we    vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpc5 r1n2 r1n  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnc5 r1n2 r1n  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpc6 r1  r1n2  vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xnc6 r1  r1n2  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpc7 pre r1n2  vdda vdda sg13_lv_pmos w=1.2u  l=0.13u  $ 17 precharge gates
xnc7 pre r1n2  vss  vss  sg13_lv_nmos w=0.6u  l=0.13u

* R2, read wordline window, WLEN and its delay, reads only
xpd10 r2n wlen  vdda vdda sg13_lv_pmos w=0.15u l=0.13u  $ NAND3
xpd11 r2n wlend vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpd12 r2n web   vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnd10 r2n wlen  nr1  vss  sg13_lv_nmos w=0.45u l=0.13u  $ three-high stack, tripled
xnd11 nr1 wlend nr2  vss  sg13_lv_nmos w=0.45u l=0.13u
xnd12 nr2 web   vss  vss  sg13_lv_nmos w=0.45u l=0.13u
xpd13 r2  r2n   vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xnd13 r2  r2n   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* sense enable from the replica bitline
xps1 s1  rblr  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u   $ trip point near mid-rail
xns1 s1  rblr  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xps2 s2  s1    vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xns2 s2  s1    vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xps3 sae s2    vdda vdda sg13_lv_pmos w=1.2u  l=0.13u   $ 16 latch tails
xns3 sae s2    vss  vss  sg13_lv_nmos w=0.6u  l=0.13u
.ends kea_timing
