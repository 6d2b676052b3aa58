* ----------------------------------------------------------------------------
* kea_tmux.spice   test-mode 2:1 transmission-gate mux on VDDH
* ----------------------------------------------------------------------------
.subckt kea_tmux pin ctl tm out vddh vss

* select inverter
xps  tmb tm  vddh vddh sg13_lv_pmos w=0.3u  l=0.13u   $ one gate pair of load, minimum
xns  tmb tm  vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* pin path, normal mode
xnp  pin tmb out vss  sg13_lv_nmos w=0.3u  l=0.13u    $ full-swing pass with the pMOS beside it
xpp  pin tm  out vddh sg13_lv_pmos w=0.3u  l=0.13u

* controller path, test mode
xnc  ctl tm  out vss  sg13_lv_nmos w=0.3u  l=0.13u
xpc  ctl tmb out vddh sg13_lv_pmos w=0.3u  l=0.13u
.ends kea_tmux
