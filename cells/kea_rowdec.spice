* ----------------------------------------------------------------------------
* kea_rowdec.spice   static 2 + 2 bit NAND row decoder
* ----------------------------------------------------------------------------
.subckt kea_rowdec a0 a0b a1 a1b a2 a2b a3 a3b row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 vdda vss

* predecode A[1:0]
xpa0n1 pan0 a0b vdda vdda sg13_lv_pmos w=0.3u  l=0.13u   $ minimum, each line loads four row gates
xpa0n2 pan0 a1b vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xna0n1 pan0 a0b na0  vss  sg13_lv_nmos w=0.3u  l=0.13u   $ two-high stack, doubled
xna0n2 na0  a1b vss   vss  sg13_lv_nmos w=0.3u  l=0.13u
xpa0i  pa0  pan0 vdda vdda sg13_lv_pmos w=0.6u  l=0.13u   $ drives four NAND inputs and wire
xna0i  pa0  pan0 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpa1n1 pan1 a0 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xpa1n2 pan1 a1b vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xna1n1 pan1 a0 na1  vss  sg13_lv_nmos w=0.3u  l=0.13u
xna1n2 na1  a1b vss   vss  sg13_lv_nmos w=0.3u  l=0.13u
xpa1i  pa1  pan1 vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xna1i  pa1  pan1 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpa2n1 pan2 a0b vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xpa2n2 pan2 a1 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xna2n1 pan2 a0b na2  vss  sg13_lv_nmos w=0.3u  l=0.13u
xna2n2 na2  a1 vss   vss  sg13_lv_nmos w=0.3u  l=0.13u
xpa2i  pa2  pan2 vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xna2i  pa2  pan2 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpa3n1 pan3 a0 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xpa3n2 pan3 a1 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xna3n1 pan3 a0 na3  vss  sg13_lv_nmos w=0.3u  l=0.13u
xna3n2 na3  a1 vss   vss  sg13_lv_nmos w=0.3u  l=0.13u
xpa3i  pa3  pan3 vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xna3i  pa3  pan3 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* predecode A[3:2]
xpb0n1 pbn0 a2b vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xpb0n2 pbn0 a3b vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnb0n1 pbn0 a2b nb0  vss  sg13_lv_nmos w=0.3u  l=0.13u
xnb0n2 nb0  a3b vss   vss  sg13_lv_nmos w=0.3u  l=0.13u
xpb0i  pb0  pbn0 vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xnb0i  pb0  pbn0 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpb1n1 pbn1 a2 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xpb1n2 pbn1 a3b vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnb1n1 pbn1 a2 nb1  vss  sg13_lv_nmos w=0.3u  l=0.13u
xnb1n2 nb1  a3b vss   vss  sg13_lv_nmos w=0.3u  l=0.13u
xpb1i  pb1  pbn1 vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xnb1i  pb1  pbn1 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpb2n1 pbn2 a2b vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xpb2n2 pbn2 a3 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnb2n1 pbn2 a2b nb2  vss  sg13_lv_nmos w=0.3u  l=0.13u
xnb2n2 nb2  a3 vss   vss  sg13_lv_nmos w=0.3u  l=0.13u
xpb2i  pb2  pbn2 vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xnb2i  pb2  pbn2 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpb3n1 pbn3 a2 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xpb3n2 pbn3 a3 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnb3n1 pbn3 a2 nb3  vss  sg13_lv_nmos w=0.3u  l=0.13u
xnb3n2 nb3  a3 vss   vss  sg13_lv_nmos w=0.3u  l=0.13u
xpb3i  pb3  pbn3 vdda vdda sg13_lv_pmos w=0.6u  l=0.13u
xnb3i  pb3  pbn3 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* row gates
xpr0n1 rown0 pa0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u   $ row select feeds four driver gates
xpr0n2 rown0 pb0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr0n1 rown0 pa0 nr0   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr0n2 nr0   pb0 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr0i  row0  rown0 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr0i  row0  rown0 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr1n1 rown1 pa1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr1n2 rown1 pb0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr1n1 rown1 pa1 nr1   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr1n2 nr1   pb0 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr1i  row1  rown1 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr1i  row1  rown1 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr2n1 rown2 pa2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr2n2 rown2 pb0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr2n1 rown2 pa2 nr2   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr2n2 nr2   pb0 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr2i  row2  rown2 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr2i  row2  rown2 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr3n1 rown3 pa3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr3n2 rown3 pb0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr3n1 rown3 pa3 nr3   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr3n2 nr3   pb0 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr3i  row3  rown3 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr3i  row3  rown3 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr4n1 rown4 pa0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr4n2 rown4 pb1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr4n1 rown4 pa0 nr4   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr4n2 nr4   pb1 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr4i  row4  rown4 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr4i  row4  rown4 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr5n1 rown5 pa1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr5n2 rown5 pb1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr5n1 rown5 pa1 nr5   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr5n2 nr5   pb1 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr5i  row5  rown5 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr5i  row5  rown5 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr6n1 rown6 pa2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr6n2 rown6 pb1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr6n1 rown6 pa2 nr6   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr6n2 nr6   pb1 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr6i  row6  rown6 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr6i  row6  rown6 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr7n1 rown7 pa3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr7n2 rown7 pb1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr7n1 rown7 pa3 nr7   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr7n2 nr7   pb1 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr7i  row7  rown7 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr7i  row7  rown7 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr8n1 rown8 pa0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr8n2 rown8 pb2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr8n1 rown8 pa0 nr8   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr8n2 nr8   pb2 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr8i  row8  rown8 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr8i  row8  rown8 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr9n1 rown9 pa1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr9n2 rown9 pb2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr9n1 rown9 pa1 nr9   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr9n2 nr9   pb2 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr9i  row9  rown9 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr9i  row9  rown9 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr10n1 rown10 pa2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr10n2 rown10 pb2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr10n1 rown10 pa2 nr10   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr10n2 nr10   pb2 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr10i  row10  rown10 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr10i  row10  rown10 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr11n1 rown11 pa3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr11n2 rown11 pb2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr11n1 rown11 pa3 nr11   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr11n2 nr11   pb2 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr11i  row11  rown11 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr11i  row11  rown11 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr12n1 rown12 pa0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr12n2 rown12 pb3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr12n1 rown12 pa0 nr12   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr12n2 nr12   pb3 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr12i  row12  rown12 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr12i  row12  rown12 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr13n1 rown13 pa1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr13n2 rown13 pb3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr13n1 rown13 pa1 nr13   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr13n2 nr13   pb3 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr13i  row13  rown13 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr13i  row13  rown13 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr14n1 rown14 pa2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr14n2 rown14 pb3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr14n1 rown14 pa2 nr14   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr14n2 nr14   pb3 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr14i  row14  rown14 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr14i  row14  rown14 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpr15n1 rown15 pa3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpr15n2 rown15 pb3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnr15n1 rown15 pa3 nr15   vss  sg13_lv_nmos w=0.3u  l=0.13u
xnr15n2 nr15   pb3 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xpr15i  row15  rown15 vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xnr15i  row15  rown15 vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* predecode wire, each line along 16 rows of 2.70 um
xwpa0 pa0 vss kea_wire um=43.2
xwpa1 pa1 vss kea_wire um=43.2
xwpa2 pa2 vss kea_wire um=43.2
xwpa3 pa3 vss kea_wire um=43.2
xwpb0 pb0 vss kea_wire um=43.2
xwpb1 pb1 vss kea_wire um=43.2
xwpb2 pb2 vss kea_wire um=43.2
xwpb3 pb3 vss kea_wire um=43.2
.ends kea_rowdec
