* ----------------------------------------------------------------------------
* kea_replica.spice   replica read column timing the sense enable
* ----------------------------------------------------------------------------
.subckt kea_replica rblr pre rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 foot0 foot1 foot2 foot3 foot4 foot5 foot6 foot7 foot8 foot9 foot10 foot11 foot12 foot13 foot14 foot15 vdda vss

* precharge
xpre rblr pre vdda vdda sg13_lv_pmos w=1.2u l=0.13u   $ restores the large replica load in one phase

* load
* The replica draws four stacks' current, so its load is four times the
* target multiple of a read bitline.
xload rblr vss cap_cmim w=8.5u l=8.5u   $ about 110 fF, sets the sense delay

* four stacks a row, always on

xwl0_0  rblr   rwl0  mid0_0 vss sg13_lv_nmos w=0.17u l=0.92u   $ cell stack sizes, tracks the read path
xdat0_0 mid0_0 vdda foot0 vss sg13_lv_nmos w=0.17u l=0.92u   $ four in parallel average out one stack's mismatch
xwl0_1  rblr   rwl0  mid0_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat0_1 mid0_1 vdda foot0 vss sg13_lv_nmos w=0.17u l=0.92u
xwl0_2  rblr   rwl0  mid0_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat0_2 mid0_2 vdda foot0 vss sg13_lv_nmos w=0.17u l=0.92u
xwl0_3  rblr   rwl0  mid0_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat0_3 mid0_3 vdda foot0 vss sg13_lv_nmos w=0.17u l=0.92u

xwl1_0  rblr   rwl1  mid1_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat1_0 mid1_0 vdda foot1 vss sg13_lv_nmos w=0.17u l=0.92u
xwl1_1  rblr   rwl1  mid1_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat1_1 mid1_1 vdda foot1 vss sg13_lv_nmos w=0.17u l=0.92u
xwl1_2  rblr   rwl1  mid1_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat1_2 mid1_2 vdda foot1 vss sg13_lv_nmos w=0.17u l=0.92u
xwl1_3  rblr   rwl1  mid1_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat1_3 mid1_3 vdda foot1 vss sg13_lv_nmos w=0.17u l=0.92u

xwl2_0  rblr   rwl2  mid2_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat2_0 mid2_0 vdda foot2 vss sg13_lv_nmos w=0.17u l=0.92u
xwl2_1  rblr   rwl2  mid2_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat2_1 mid2_1 vdda foot2 vss sg13_lv_nmos w=0.17u l=0.92u
xwl2_2  rblr   rwl2  mid2_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat2_2 mid2_2 vdda foot2 vss sg13_lv_nmos w=0.17u l=0.92u
xwl2_3  rblr   rwl2  mid2_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat2_3 mid2_3 vdda foot2 vss sg13_lv_nmos w=0.17u l=0.92u

xwl3_0  rblr   rwl3  mid3_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat3_0 mid3_0 vdda foot3 vss sg13_lv_nmos w=0.17u l=0.92u
xwl3_1  rblr   rwl3  mid3_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat3_1 mid3_1 vdda foot3 vss sg13_lv_nmos w=0.17u l=0.92u
xwl3_2  rblr   rwl3  mid3_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat3_2 mid3_2 vdda foot3 vss sg13_lv_nmos w=0.17u l=0.92u
xwl3_3  rblr   rwl3  mid3_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat3_3 mid3_3 vdda foot3 vss sg13_lv_nmos w=0.17u l=0.92u

xwl4_0  rblr   rwl4  mid4_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat4_0 mid4_0 vdda foot4 vss sg13_lv_nmos w=0.17u l=0.92u
xwl4_1  rblr   rwl4  mid4_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat4_1 mid4_1 vdda foot4 vss sg13_lv_nmos w=0.17u l=0.92u
xwl4_2  rblr   rwl4  mid4_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat4_2 mid4_2 vdda foot4 vss sg13_lv_nmos w=0.17u l=0.92u
xwl4_3  rblr   rwl4  mid4_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat4_3 mid4_3 vdda foot4 vss sg13_lv_nmos w=0.17u l=0.92u

xwl5_0  rblr   rwl5  mid5_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat5_0 mid5_0 vdda foot5 vss sg13_lv_nmos w=0.17u l=0.92u
xwl5_1  rblr   rwl5  mid5_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat5_1 mid5_1 vdda foot5 vss sg13_lv_nmos w=0.17u l=0.92u
xwl5_2  rblr   rwl5  mid5_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat5_2 mid5_2 vdda foot5 vss sg13_lv_nmos w=0.17u l=0.92u
xwl5_3  rblr   rwl5  mid5_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat5_3 mid5_3 vdda foot5 vss sg13_lv_nmos w=0.17u l=0.92u

xwl6_0  rblr   rwl6  mid6_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat6_0 mid6_0 vdda foot6 vss sg13_lv_nmos w=0.17u l=0.92u
xwl6_1  rblr   rwl6  mid6_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat6_1 mid6_1 vdda foot6 vss sg13_lv_nmos w=0.17u l=0.92u
xwl6_2  rblr   rwl6  mid6_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat6_2 mid6_2 vdda foot6 vss sg13_lv_nmos w=0.17u l=0.92u
xwl6_3  rblr   rwl6  mid6_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat6_3 mid6_3 vdda foot6 vss sg13_lv_nmos w=0.17u l=0.92u

xwl7_0  rblr   rwl7  mid7_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat7_0 mid7_0 vdda foot7 vss sg13_lv_nmos w=0.17u l=0.92u
xwl7_1  rblr   rwl7  mid7_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat7_1 mid7_1 vdda foot7 vss sg13_lv_nmos w=0.17u l=0.92u
xwl7_2  rblr   rwl7  mid7_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat7_2 mid7_2 vdda foot7 vss sg13_lv_nmos w=0.17u l=0.92u
xwl7_3  rblr   rwl7  mid7_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat7_3 mid7_3 vdda foot7 vss sg13_lv_nmos w=0.17u l=0.92u

xwl8_0  rblr   rwl8  mid8_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat8_0 mid8_0 vdda foot8 vss sg13_lv_nmos w=0.17u l=0.92u
xwl8_1  rblr   rwl8  mid8_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat8_1 mid8_1 vdda foot8 vss sg13_lv_nmos w=0.17u l=0.92u
xwl8_2  rblr   rwl8  mid8_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat8_2 mid8_2 vdda foot8 vss sg13_lv_nmos w=0.17u l=0.92u
xwl8_3  rblr   rwl8  mid8_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat8_3 mid8_3 vdda foot8 vss sg13_lv_nmos w=0.17u l=0.92u

xwl9_0  rblr   rwl9  mid9_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat9_0 mid9_0 vdda foot9 vss sg13_lv_nmos w=0.17u l=0.92u
xwl9_1  rblr   rwl9  mid9_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat9_1 mid9_1 vdda foot9 vss sg13_lv_nmos w=0.17u l=0.92u
xwl9_2  rblr   rwl9  mid9_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat9_2 mid9_2 vdda foot9 vss sg13_lv_nmos w=0.17u l=0.92u
xwl9_3  rblr   rwl9  mid9_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat9_3 mid9_3 vdda foot9 vss sg13_lv_nmos w=0.17u l=0.92u

xwl10_0  rblr   rwl10  mid10_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat10_0 mid10_0 vdda foot10 vss sg13_lv_nmos w=0.17u l=0.92u
xwl10_1  rblr   rwl10  mid10_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat10_1 mid10_1 vdda foot10 vss sg13_lv_nmos w=0.17u l=0.92u
xwl10_2  rblr   rwl10  mid10_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat10_2 mid10_2 vdda foot10 vss sg13_lv_nmos w=0.17u l=0.92u
xwl10_3  rblr   rwl10  mid10_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat10_3 mid10_3 vdda foot10 vss sg13_lv_nmos w=0.17u l=0.92u

xwl11_0  rblr   rwl11  mid11_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat11_0 mid11_0 vdda foot11 vss sg13_lv_nmos w=0.17u l=0.92u
xwl11_1  rblr   rwl11  mid11_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat11_1 mid11_1 vdda foot11 vss sg13_lv_nmos w=0.17u l=0.92u
xwl11_2  rblr   rwl11  mid11_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat11_2 mid11_2 vdda foot11 vss sg13_lv_nmos w=0.17u l=0.92u
xwl11_3  rblr   rwl11  mid11_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat11_3 mid11_3 vdda foot11 vss sg13_lv_nmos w=0.17u l=0.92u

xwl12_0  rblr   rwl12  mid12_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat12_0 mid12_0 vdda foot12 vss sg13_lv_nmos w=0.17u l=0.92u
xwl12_1  rblr   rwl12  mid12_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat12_1 mid12_1 vdda foot12 vss sg13_lv_nmos w=0.17u l=0.92u
xwl12_2  rblr   rwl12  mid12_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat12_2 mid12_2 vdda foot12 vss sg13_lv_nmos w=0.17u l=0.92u
xwl12_3  rblr   rwl12  mid12_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat12_3 mid12_3 vdda foot12 vss sg13_lv_nmos w=0.17u l=0.92u

xwl13_0  rblr   rwl13  mid13_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat13_0 mid13_0 vdda foot13 vss sg13_lv_nmos w=0.17u l=0.92u
xwl13_1  rblr   rwl13  mid13_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat13_1 mid13_1 vdda foot13 vss sg13_lv_nmos w=0.17u l=0.92u
xwl13_2  rblr   rwl13  mid13_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat13_2 mid13_2 vdda foot13 vss sg13_lv_nmos w=0.17u l=0.92u
xwl13_3  rblr   rwl13  mid13_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat13_3 mid13_3 vdda foot13 vss sg13_lv_nmos w=0.17u l=0.92u

xwl14_0  rblr   rwl14  mid14_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat14_0 mid14_0 vdda foot14 vss sg13_lv_nmos w=0.17u l=0.92u
xwl14_1  rblr   rwl14  mid14_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat14_1 mid14_1 vdda foot14 vss sg13_lv_nmos w=0.17u l=0.92u
xwl14_2  rblr   rwl14  mid14_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat14_2 mid14_2 vdda foot14 vss sg13_lv_nmos w=0.17u l=0.92u
xwl14_3  rblr   rwl14  mid14_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat14_3 mid14_3 vdda foot14 vss sg13_lv_nmos w=0.17u l=0.92u

xwl15_0  rblr   rwl15  mid15_0 vss sg13_lv_nmos w=0.17u l=0.92u
xdat15_0 mid15_0 vdda foot15 vss sg13_lv_nmos w=0.17u l=0.92u
xwl15_1  rblr   rwl15  mid15_1 vss sg13_lv_nmos w=0.17u l=0.92u
xdat15_1 mid15_1 vdda foot15 vss sg13_lv_nmos w=0.17u l=0.92u
xwl15_2  rblr   rwl15  mid15_2 vss sg13_lv_nmos w=0.17u l=0.92u
xdat15_2 mid15_2 vdda foot15 vss sg13_lv_nmos w=0.17u l=0.92u
xwl15_3  rblr   rwl15  mid15_3 vss sg13_lv_nmos w=0.17u l=0.92u
xdat15_3 mid15_3 vdda foot15 vss sg13_lv_nmos w=0.17u l=0.92u
.ends kea_replica
