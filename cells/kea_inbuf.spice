* ----------------------------------------------------------------------------
* kea_inbuf.spice   pin buffer from VDDH levels to VDDA
* ----------------------------------------------------------------------------
.subckt kea_inbuf in out vdda vss

* first stage, gate sees VDDH levels
xp1  mid in  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u   $ gate at VDDH above its source, hard off
xn1  mid in  vss  vss  sg13_lv_nmos w=0.15u l=0.13u   $ fully on at VDDH, minimum is enough

* output stage
xp2  out mid vdda vdda sg13_lv_pmos w=0.6u  l=0.13u   $ drives one register input
xn2  out mid vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
.ends kea_inbuf
