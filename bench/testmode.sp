kea_lowrail testmode: March C- controller netlist driving the whole macro
* ----------------------------------------------------------------------------
* testmode.sp   controller gates in d_cosim driving the macro
* ----------------------------------------------------------------------------
.include $ROOT/cells/kea_array.spice
.include $ROOT/cells/kea_core.spice

.param per  = {vdd < 0.55 ? 2u : 1u}
.param vret = 0.4

* ============================================================================
* Supplies and reference
* ============================================================================
* VDDA and VREF drop to their retention levels in the first pause, with the
* clock stopped low and VDDH held.
vdda  vdda   0 pwl(0 {vdd}      {20*per} {vdd}      {22*per} {vret}      {32*per} {vret}      {34*per} {vdd})
vddh  vddh   0 {vddh}
vref  vref_s 0 pwl(0 {vdd-0.15} {20*per} {vdd-0.15} {22*per} {vret-0.15} {32*per} {vret-0.15} {34*per} {vdd-0.15})
rref  vref_s vref 10k

* ============================================================================
* Macro
* ============================================================================
* host pins held low, the test mux selects the controller
xdut vref vdda vddh 0 clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tm ca0 ca1 ca2 ca3 cd0 cd1 cd2
+ cd3 cd4 cd5 cd6 cd7 cd8 cd9 cd10 cd11 cd12 cd13 cd14 cd15 cwe q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ q11 q12 q13 q14 q15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13
+ wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12
+ wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13
+ rbl14 rbl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 foot0 foot1
+ foot2 foot3 foot4 foot5 foot6 foot7 foot8 foot9 foot10 foot11 foot12 foot13 foot14 foot15 vvdd0
+ vvdd1 vvdd2 vvdd3 vvdd4 vvdd5 vvdd6 vvdd7 vvdd8 vvdd9 vvdd10 vvdd11 vvdd12 vvdd13 vvdd14 vvdd15
+ kea_core
xarray wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0
+ wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 wwl0 wwl1
+ wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3
+ rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 foot0 foot1 foot2 foot3 foot4
+ foot5 foot6 foot7 foot8 foot9 foot10 foot11 foot12 foot13 foot14 foot15 vvdd0 vvdd1 vvdd2 vvdd3
+ vvdd4 vvdd5 vvdd6 vvdd7 vvdd8 vvdd9 vvdd10 vvdd11 vvdd12 vvdd13 vvdd14 vvdd15 vdda 0 kea_array

* output pin loads
cq0  q0  0 10f
cq1  q1  0 10f
cq2  q2  0 10f
cq3  q3  0 10f
cq4  q4  0 10f
cq5  q5  0 10f
cq6  q6  0 10f
cq7  q7  0 10f
cq8  q8  0 10f
cq9  q9  0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f

* ============================================================================
* Tester
* ============================================================================
* clock, 19 cycles up to edge 17, which captures the uncompared read after
* up(w0), stopped low through the pause, then 33 cycles from the restart to
* edge 32 of up(r0,w1). The macro's WE register holds 0 through the pause.
vclk1  clk_a  0      pulse(0 {vddh} {0.5*per}  1n 1n {0.5*per-1n} {per} 19)
vclk2  clk_s  clk_a  pulse(0 {vddh} {35.5*per} 1n 1n {0.5*per-1n} {per} 33)
rclk   clk_s  clk    1k

* TM and START change 50 ns after a rising edge. The first edge after the
* restart captures the controller's uncompared read, and the second START
* follows it.
vtm    tm_s    0 pwl(0 0 {0.5*per+50n} 0 {0.5*per+51n} {vddh})
rtm    tm_s    tm 1k
vstart start_s 0 pwl(0 0 {1.5*per+50n} 0 {1.5*per+51n} {vddh} {2.5*per+50n} {vddh} {2.5*per+51n} 0
+                    {35.5*per+50n} 0 {35.5*per+51n} {vddh} {36.5*per+50n} {vddh} {36.5*per+51n} 0)
rstart start_s start 1k

* ============================================================================
* Controller
* ============================================================================
* The bridges take the fastest clock-to-output in the kit's sg13g2_stdcell
* Liberty, 91.4 ps at the fast corner (1.32 V, -40 C, sg13g2_sdfrbp_1 CLK to
* Q_N at the smallest slew and load). The co-simulation keeps a 1 ns output
* delay. With 1 ps (tt) and 91.4 ps (ss), ngspice stepped back past the clock
* event after the controller had run, and the Icarus shim reported a time
* reversal at the falling edges. A, D and WE therefore move about 1.1 ns after
* the falling CLK edge, against 500 ns of hold.
aio   [clk tm start q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+     [dclk dtm dstart dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] pin_in
actl  [dclk dtm dstart dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+     [dfa3 dfa2 dfa1 dfa0 dfail ddone dwe dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 da3 da2 da1 da0] kea_march_gates
aout  [dwe dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 da3 da2 da1 da0]
+     [cwe cd15 cd14 cd13 cd12 cd11 cd10 cd9 cd8 cd7 cd6 cd5 cd4 cd3 cd2 cd1 cd0 ca3 ca2 ca1 ca0] pin_out
aflag [dfail] [fail_pin] flag_out

.model pin_in          adc_bridge in_low={vddh/2} in_high={vddh/2} rise_delay=91.4p fall_delay=91.4p
.model kea_march_gates d_cosim    simulation="ivlng" delay=1n    sim_args=["$ROOT/build/testmode/kea_march_cosim.vvp"]
.model pin_out         dac_bridge out_low=0 out_high={vddh} out_undef={vddh/2} t_rise=91.4p t_fall=91.4p
.model flag_out        dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=91.4p t_fall=91.4p

* ============================================================================
* Start data
* ============================================================================
* every cell holds 1, so up(w0) has to flip every bit
.ic v(xarray.xr0c0.q)={vdd} v(xarray.xr0c0.qb)=0 v(xarray.xr0c1.q)={vdd} v(xarray.xr0c1.qb)=0
+ v(xarray.xr0c2.q)={vdd} v(xarray.xr0c2.qb)=0 v(xarray.xr0c3.q)={vdd} v(xarray.xr0c3.qb)=0
+ v(xarray.xr0c4.q)={vdd} v(xarray.xr0c4.qb)=0 v(xarray.xr0c5.q)={vdd} v(xarray.xr0c5.qb)=0
+ v(xarray.xr0c6.q)={vdd} v(xarray.xr0c6.qb)=0 v(xarray.xr0c7.q)={vdd} v(xarray.xr0c7.qb)=0
+ v(xarray.xr0c8.q)={vdd} v(xarray.xr0c8.qb)=0 v(xarray.xr0c9.q)={vdd} v(xarray.xr0c9.qb)=0
+ v(xarray.xr0c10.q)={vdd} v(xarray.xr0c10.qb)=0 v(xarray.xr0c11.q)={vdd} v(xarray.xr0c11.qb)=0
+ v(xarray.xr0c12.q)={vdd} v(xarray.xr0c12.qb)=0 v(xarray.xr0c13.q)={vdd} v(xarray.xr0c13.qb)=0
+ v(xarray.xr0c14.q)={vdd} v(xarray.xr0c14.qb)=0 v(xarray.xr0c15.q)={vdd} v(xarray.xr0c15.qb)=0
.ic v(xarray.xr1c0.q)={vdd} v(xarray.xr1c0.qb)=0 v(xarray.xr1c1.q)={vdd} v(xarray.xr1c1.qb)=0
+ v(xarray.xr1c2.q)={vdd} v(xarray.xr1c2.qb)=0 v(xarray.xr1c3.q)={vdd} v(xarray.xr1c3.qb)=0
+ v(xarray.xr1c4.q)={vdd} v(xarray.xr1c4.qb)=0 v(xarray.xr1c5.q)={vdd} v(xarray.xr1c5.qb)=0
+ v(xarray.xr1c6.q)={vdd} v(xarray.xr1c6.qb)=0 v(xarray.xr1c7.q)={vdd} v(xarray.xr1c7.qb)=0
+ v(xarray.xr1c8.q)={vdd} v(xarray.xr1c8.qb)=0 v(xarray.xr1c9.q)={vdd} v(xarray.xr1c9.qb)=0
+ v(xarray.xr1c10.q)={vdd} v(xarray.xr1c10.qb)=0 v(xarray.xr1c11.q)={vdd} v(xarray.xr1c11.qb)=0
+ v(xarray.xr1c12.q)={vdd} v(xarray.xr1c12.qb)=0 v(xarray.xr1c13.q)={vdd} v(xarray.xr1c13.qb)=0
+ v(xarray.xr1c14.q)={vdd} v(xarray.xr1c14.qb)=0 v(xarray.xr1c15.q)={vdd} v(xarray.xr1c15.qb)=0
.ic v(xarray.xr2c0.q)={vdd} v(xarray.xr2c0.qb)=0 v(xarray.xr2c1.q)={vdd} v(xarray.xr2c1.qb)=0
+ v(xarray.xr2c2.q)={vdd} v(xarray.xr2c2.qb)=0 v(xarray.xr2c3.q)={vdd} v(xarray.xr2c3.qb)=0
+ v(xarray.xr2c4.q)={vdd} v(xarray.xr2c4.qb)=0 v(xarray.xr2c5.q)={vdd} v(xarray.xr2c5.qb)=0
+ v(xarray.xr2c6.q)={vdd} v(xarray.xr2c6.qb)=0 v(xarray.xr2c7.q)={vdd} v(xarray.xr2c7.qb)=0
+ v(xarray.xr2c8.q)={vdd} v(xarray.xr2c8.qb)=0 v(xarray.xr2c9.q)={vdd} v(xarray.xr2c9.qb)=0
+ v(xarray.xr2c10.q)={vdd} v(xarray.xr2c10.qb)=0 v(xarray.xr2c11.q)={vdd} v(xarray.xr2c11.qb)=0
+ v(xarray.xr2c12.q)={vdd} v(xarray.xr2c12.qb)=0 v(xarray.xr2c13.q)={vdd} v(xarray.xr2c13.qb)=0
+ v(xarray.xr2c14.q)={vdd} v(xarray.xr2c14.qb)=0 v(xarray.xr2c15.q)={vdd} v(xarray.xr2c15.qb)=0
.ic v(xarray.xr3c0.q)={vdd} v(xarray.xr3c0.qb)=0 v(xarray.xr3c1.q)={vdd} v(xarray.xr3c1.qb)=0
+ v(xarray.xr3c2.q)={vdd} v(xarray.xr3c2.qb)=0 v(xarray.xr3c3.q)={vdd} v(xarray.xr3c3.qb)=0
+ v(xarray.xr3c4.q)={vdd} v(xarray.xr3c4.qb)=0 v(xarray.xr3c5.q)={vdd} v(xarray.xr3c5.qb)=0
+ v(xarray.xr3c6.q)={vdd} v(xarray.xr3c6.qb)=0 v(xarray.xr3c7.q)={vdd} v(xarray.xr3c7.qb)=0
+ v(xarray.xr3c8.q)={vdd} v(xarray.xr3c8.qb)=0 v(xarray.xr3c9.q)={vdd} v(xarray.xr3c9.qb)=0
+ v(xarray.xr3c10.q)={vdd} v(xarray.xr3c10.qb)=0 v(xarray.xr3c11.q)={vdd} v(xarray.xr3c11.qb)=0
+ v(xarray.xr3c12.q)={vdd} v(xarray.xr3c12.qb)=0 v(xarray.xr3c13.q)={vdd} v(xarray.xr3c13.qb)=0
+ v(xarray.xr3c14.q)={vdd} v(xarray.xr3c14.qb)=0 v(xarray.xr3c15.q)={vdd} v(xarray.xr3c15.qb)=0
.ic v(xarray.xr4c0.q)={vdd} v(xarray.xr4c0.qb)=0 v(xarray.xr4c1.q)={vdd} v(xarray.xr4c1.qb)=0
+ v(xarray.xr4c2.q)={vdd} v(xarray.xr4c2.qb)=0 v(xarray.xr4c3.q)={vdd} v(xarray.xr4c3.qb)=0
+ v(xarray.xr4c4.q)={vdd} v(xarray.xr4c4.qb)=0 v(xarray.xr4c5.q)={vdd} v(xarray.xr4c5.qb)=0
+ v(xarray.xr4c6.q)={vdd} v(xarray.xr4c6.qb)=0 v(xarray.xr4c7.q)={vdd} v(xarray.xr4c7.qb)=0
+ v(xarray.xr4c8.q)={vdd} v(xarray.xr4c8.qb)=0 v(xarray.xr4c9.q)={vdd} v(xarray.xr4c9.qb)=0
+ v(xarray.xr4c10.q)={vdd} v(xarray.xr4c10.qb)=0 v(xarray.xr4c11.q)={vdd} v(xarray.xr4c11.qb)=0
+ v(xarray.xr4c12.q)={vdd} v(xarray.xr4c12.qb)=0 v(xarray.xr4c13.q)={vdd} v(xarray.xr4c13.qb)=0
+ v(xarray.xr4c14.q)={vdd} v(xarray.xr4c14.qb)=0 v(xarray.xr4c15.q)={vdd} v(xarray.xr4c15.qb)=0
.ic v(xarray.xr5c0.q)={vdd} v(xarray.xr5c0.qb)=0 v(xarray.xr5c1.q)={vdd} v(xarray.xr5c1.qb)=0
+ v(xarray.xr5c2.q)={vdd} v(xarray.xr5c2.qb)=0 v(xarray.xr5c3.q)={vdd} v(xarray.xr5c3.qb)=0
+ v(xarray.xr5c4.q)={vdd} v(xarray.xr5c4.qb)=0 v(xarray.xr5c5.q)={vdd} v(xarray.xr5c5.qb)=0
+ v(xarray.xr5c6.q)={vdd} v(xarray.xr5c6.qb)=0 v(xarray.xr5c7.q)={vdd} v(xarray.xr5c7.qb)=0
+ v(xarray.xr5c8.q)={vdd} v(xarray.xr5c8.qb)=0 v(xarray.xr5c9.q)={vdd} v(xarray.xr5c9.qb)=0
+ v(xarray.xr5c10.q)={vdd} v(xarray.xr5c10.qb)=0 v(xarray.xr5c11.q)={vdd} v(xarray.xr5c11.qb)=0
+ v(xarray.xr5c12.q)={vdd} v(xarray.xr5c12.qb)=0 v(xarray.xr5c13.q)={vdd} v(xarray.xr5c13.qb)=0
+ v(xarray.xr5c14.q)={vdd} v(xarray.xr5c14.qb)=0 v(xarray.xr5c15.q)={vdd} v(xarray.xr5c15.qb)=0
.ic v(xarray.xr6c0.q)={vdd} v(xarray.xr6c0.qb)=0 v(xarray.xr6c1.q)={vdd} v(xarray.xr6c1.qb)=0
+ v(xarray.xr6c2.q)={vdd} v(xarray.xr6c2.qb)=0 v(xarray.xr6c3.q)={vdd} v(xarray.xr6c3.qb)=0
+ v(xarray.xr6c4.q)={vdd} v(xarray.xr6c4.qb)=0 v(xarray.xr6c5.q)={vdd} v(xarray.xr6c5.qb)=0
+ v(xarray.xr6c6.q)={vdd} v(xarray.xr6c6.qb)=0 v(xarray.xr6c7.q)={vdd} v(xarray.xr6c7.qb)=0
+ v(xarray.xr6c8.q)={vdd} v(xarray.xr6c8.qb)=0 v(xarray.xr6c9.q)={vdd} v(xarray.xr6c9.qb)=0
+ v(xarray.xr6c10.q)={vdd} v(xarray.xr6c10.qb)=0 v(xarray.xr6c11.q)={vdd} v(xarray.xr6c11.qb)=0
+ v(xarray.xr6c12.q)={vdd} v(xarray.xr6c12.qb)=0 v(xarray.xr6c13.q)={vdd} v(xarray.xr6c13.qb)=0
+ v(xarray.xr6c14.q)={vdd} v(xarray.xr6c14.qb)=0 v(xarray.xr6c15.q)={vdd} v(xarray.xr6c15.qb)=0
.ic v(xarray.xr7c0.q)={vdd} v(xarray.xr7c0.qb)=0 v(xarray.xr7c1.q)={vdd} v(xarray.xr7c1.qb)=0
+ v(xarray.xr7c2.q)={vdd} v(xarray.xr7c2.qb)=0 v(xarray.xr7c3.q)={vdd} v(xarray.xr7c3.qb)=0
+ v(xarray.xr7c4.q)={vdd} v(xarray.xr7c4.qb)=0 v(xarray.xr7c5.q)={vdd} v(xarray.xr7c5.qb)=0
+ v(xarray.xr7c6.q)={vdd} v(xarray.xr7c6.qb)=0 v(xarray.xr7c7.q)={vdd} v(xarray.xr7c7.qb)=0
+ v(xarray.xr7c8.q)={vdd} v(xarray.xr7c8.qb)=0 v(xarray.xr7c9.q)={vdd} v(xarray.xr7c9.qb)=0
+ v(xarray.xr7c10.q)={vdd} v(xarray.xr7c10.qb)=0 v(xarray.xr7c11.q)={vdd} v(xarray.xr7c11.qb)=0
+ v(xarray.xr7c12.q)={vdd} v(xarray.xr7c12.qb)=0 v(xarray.xr7c13.q)={vdd} v(xarray.xr7c13.qb)=0
+ v(xarray.xr7c14.q)={vdd} v(xarray.xr7c14.qb)=0 v(xarray.xr7c15.q)={vdd} v(xarray.xr7c15.qb)=0
.ic v(xarray.xr8c0.q)={vdd} v(xarray.xr8c0.qb)=0 v(xarray.xr8c1.q)={vdd} v(xarray.xr8c1.qb)=0
+ v(xarray.xr8c2.q)={vdd} v(xarray.xr8c2.qb)=0 v(xarray.xr8c3.q)={vdd} v(xarray.xr8c3.qb)=0
+ v(xarray.xr8c4.q)={vdd} v(xarray.xr8c4.qb)=0 v(xarray.xr8c5.q)={vdd} v(xarray.xr8c5.qb)=0
+ v(xarray.xr8c6.q)={vdd} v(xarray.xr8c6.qb)=0 v(xarray.xr8c7.q)={vdd} v(xarray.xr8c7.qb)=0
+ v(xarray.xr8c8.q)={vdd} v(xarray.xr8c8.qb)=0 v(xarray.xr8c9.q)={vdd} v(xarray.xr8c9.qb)=0
+ v(xarray.xr8c10.q)={vdd} v(xarray.xr8c10.qb)=0 v(xarray.xr8c11.q)={vdd} v(xarray.xr8c11.qb)=0
+ v(xarray.xr8c12.q)={vdd} v(xarray.xr8c12.qb)=0 v(xarray.xr8c13.q)={vdd} v(xarray.xr8c13.qb)=0
+ v(xarray.xr8c14.q)={vdd} v(xarray.xr8c14.qb)=0 v(xarray.xr8c15.q)={vdd} v(xarray.xr8c15.qb)=0
.ic v(xarray.xr9c0.q)={vdd} v(xarray.xr9c0.qb)=0 v(xarray.xr9c1.q)={vdd} v(xarray.xr9c1.qb)=0
+ v(xarray.xr9c2.q)={vdd} v(xarray.xr9c2.qb)=0 v(xarray.xr9c3.q)={vdd} v(xarray.xr9c3.qb)=0
+ v(xarray.xr9c4.q)={vdd} v(xarray.xr9c4.qb)=0 v(xarray.xr9c5.q)={vdd} v(xarray.xr9c5.qb)=0
+ v(xarray.xr9c6.q)={vdd} v(xarray.xr9c6.qb)=0 v(xarray.xr9c7.q)={vdd} v(xarray.xr9c7.qb)=0
+ v(xarray.xr9c8.q)={vdd} v(xarray.xr9c8.qb)=0 v(xarray.xr9c9.q)={vdd} v(xarray.xr9c9.qb)=0
+ v(xarray.xr9c10.q)={vdd} v(xarray.xr9c10.qb)=0 v(xarray.xr9c11.q)={vdd} v(xarray.xr9c11.qb)=0
+ v(xarray.xr9c12.q)={vdd} v(xarray.xr9c12.qb)=0 v(xarray.xr9c13.q)={vdd} v(xarray.xr9c13.qb)=0
+ v(xarray.xr9c14.q)={vdd} v(xarray.xr9c14.qb)=0 v(xarray.xr9c15.q)={vdd} v(xarray.xr9c15.qb)=0
.ic v(xarray.xr10c0.q)={vdd} v(xarray.xr10c0.qb)=0 v(xarray.xr10c1.q)={vdd} v(xarray.xr10c1.qb)=0
+ v(xarray.xr10c2.q)={vdd} v(xarray.xr10c2.qb)=0 v(xarray.xr10c3.q)={vdd} v(xarray.xr10c3.qb)=0
+ v(xarray.xr10c4.q)={vdd} v(xarray.xr10c4.qb)=0 v(xarray.xr10c5.q)={vdd} v(xarray.xr10c5.qb)=0
+ v(xarray.xr10c6.q)={vdd} v(xarray.xr10c6.qb)=0 v(xarray.xr10c7.q)={vdd} v(xarray.xr10c7.qb)=0
+ v(xarray.xr10c8.q)={vdd} v(xarray.xr10c8.qb)=0 v(xarray.xr10c9.q)={vdd} v(xarray.xr10c9.qb)=0
+ v(xarray.xr10c10.q)={vdd} v(xarray.xr10c10.qb)=0 v(xarray.xr10c11.q)={vdd} v(xarray.xr10c11.qb)=0
+ v(xarray.xr10c12.q)={vdd} v(xarray.xr10c12.qb)=0 v(xarray.xr10c13.q)={vdd} v(xarray.xr10c13.qb)=0
+ v(xarray.xr10c14.q)={vdd} v(xarray.xr10c14.qb)=0 v(xarray.xr10c15.q)={vdd} v(xarray.xr10c15.qb)=0
.ic v(xarray.xr11c0.q)={vdd} v(xarray.xr11c0.qb)=0 v(xarray.xr11c1.q)={vdd} v(xarray.xr11c1.qb)=0
+ v(xarray.xr11c2.q)={vdd} v(xarray.xr11c2.qb)=0 v(xarray.xr11c3.q)={vdd} v(xarray.xr11c3.qb)=0
+ v(xarray.xr11c4.q)={vdd} v(xarray.xr11c4.qb)=0 v(xarray.xr11c5.q)={vdd} v(xarray.xr11c5.qb)=0
+ v(xarray.xr11c6.q)={vdd} v(xarray.xr11c6.qb)=0 v(xarray.xr11c7.q)={vdd} v(xarray.xr11c7.qb)=0
+ v(xarray.xr11c8.q)={vdd} v(xarray.xr11c8.qb)=0 v(xarray.xr11c9.q)={vdd} v(xarray.xr11c9.qb)=0
+ v(xarray.xr11c10.q)={vdd} v(xarray.xr11c10.qb)=0 v(xarray.xr11c11.q)={vdd} v(xarray.xr11c11.qb)=0
+ v(xarray.xr11c12.q)={vdd} v(xarray.xr11c12.qb)=0 v(xarray.xr11c13.q)={vdd} v(xarray.xr11c13.qb)=0
+ v(xarray.xr11c14.q)={vdd} v(xarray.xr11c14.qb)=0 v(xarray.xr11c15.q)={vdd} v(xarray.xr11c15.qb)=0
.ic v(xarray.xr12c0.q)={vdd} v(xarray.xr12c0.qb)=0 v(xarray.xr12c1.q)={vdd} v(xarray.xr12c1.qb)=0
+ v(xarray.xr12c2.q)={vdd} v(xarray.xr12c2.qb)=0 v(xarray.xr12c3.q)={vdd} v(xarray.xr12c3.qb)=0
+ v(xarray.xr12c4.q)={vdd} v(xarray.xr12c4.qb)=0 v(xarray.xr12c5.q)={vdd} v(xarray.xr12c5.qb)=0
+ v(xarray.xr12c6.q)={vdd} v(xarray.xr12c6.qb)=0 v(xarray.xr12c7.q)={vdd} v(xarray.xr12c7.qb)=0
+ v(xarray.xr12c8.q)={vdd} v(xarray.xr12c8.qb)=0 v(xarray.xr12c9.q)={vdd} v(xarray.xr12c9.qb)=0
+ v(xarray.xr12c10.q)={vdd} v(xarray.xr12c10.qb)=0 v(xarray.xr12c11.q)={vdd} v(xarray.xr12c11.qb)=0
+ v(xarray.xr12c12.q)={vdd} v(xarray.xr12c12.qb)=0 v(xarray.xr12c13.q)={vdd} v(xarray.xr12c13.qb)=0
+ v(xarray.xr12c14.q)={vdd} v(xarray.xr12c14.qb)=0 v(xarray.xr12c15.q)={vdd} v(xarray.xr12c15.qb)=0
.ic v(xarray.xr13c0.q)={vdd} v(xarray.xr13c0.qb)=0 v(xarray.xr13c1.q)={vdd} v(xarray.xr13c1.qb)=0
+ v(xarray.xr13c2.q)={vdd} v(xarray.xr13c2.qb)=0 v(xarray.xr13c3.q)={vdd} v(xarray.xr13c3.qb)=0
+ v(xarray.xr13c4.q)={vdd} v(xarray.xr13c4.qb)=0 v(xarray.xr13c5.q)={vdd} v(xarray.xr13c5.qb)=0
+ v(xarray.xr13c6.q)={vdd} v(xarray.xr13c6.qb)=0 v(xarray.xr13c7.q)={vdd} v(xarray.xr13c7.qb)=0
+ v(xarray.xr13c8.q)={vdd} v(xarray.xr13c8.qb)=0 v(xarray.xr13c9.q)={vdd} v(xarray.xr13c9.qb)=0
+ v(xarray.xr13c10.q)={vdd} v(xarray.xr13c10.qb)=0 v(xarray.xr13c11.q)={vdd} v(xarray.xr13c11.qb)=0
+ v(xarray.xr13c12.q)={vdd} v(xarray.xr13c12.qb)=0 v(xarray.xr13c13.q)={vdd} v(xarray.xr13c13.qb)=0
+ v(xarray.xr13c14.q)={vdd} v(xarray.xr13c14.qb)=0 v(xarray.xr13c15.q)={vdd} v(xarray.xr13c15.qb)=0
.ic v(xarray.xr14c0.q)={vdd} v(xarray.xr14c0.qb)=0 v(xarray.xr14c1.q)={vdd} v(xarray.xr14c1.qb)=0
+ v(xarray.xr14c2.q)={vdd} v(xarray.xr14c2.qb)=0 v(xarray.xr14c3.q)={vdd} v(xarray.xr14c3.qb)=0
+ v(xarray.xr14c4.q)={vdd} v(xarray.xr14c4.qb)=0 v(xarray.xr14c5.q)={vdd} v(xarray.xr14c5.qb)=0
+ v(xarray.xr14c6.q)={vdd} v(xarray.xr14c6.qb)=0 v(xarray.xr14c7.q)={vdd} v(xarray.xr14c7.qb)=0
+ v(xarray.xr14c8.q)={vdd} v(xarray.xr14c8.qb)=0 v(xarray.xr14c9.q)={vdd} v(xarray.xr14c9.qb)=0
+ v(xarray.xr14c10.q)={vdd} v(xarray.xr14c10.qb)=0 v(xarray.xr14c11.q)={vdd} v(xarray.xr14c11.qb)=0
+ v(xarray.xr14c12.q)={vdd} v(xarray.xr14c12.qb)=0 v(xarray.xr14c13.q)={vdd} v(xarray.xr14c13.qb)=0
+ v(xarray.xr14c14.q)={vdd} v(xarray.xr14c14.qb)=0 v(xarray.xr14c15.q)={vdd} v(xarray.xr14c15.qb)=0
.ic v(xarray.xr15c0.q)={vdd} v(xarray.xr15c0.qb)=0 v(xarray.xr15c1.q)={vdd} v(xarray.xr15c1.qb)=0
+ v(xarray.xr15c2.q)={vdd} v(xarray.xr15c2.qb)=0 v(xarray.xr15c3.q)={vdd} v(xarray.xr15c3.qb)=0
+ v(xarray.xr15c4.q)={vdd} v(xarray.xr15c4.qb)=0 v(xarray.xr15c5.q)={vdd} v(xarray.xr15c5.qb)=0
+ v(xarray.xr15c6.q)={vdd} v(xarray.xr15c6.qb)=0 v(xarray.xr15c7.q)={vdd} v(xarray.xr15c7.qb)=0
+ v(xarray.xr15c8.q)={vdd} v(xarray.xr15c8.qb)=0 v(xarray.xr15c9.q)={vdd} v(xarray.xr15c9.qb)=0
+ v(xarray.xr15c10.q)={vdd} v(xarray.xr15c10.qb)=0 v(xarray.xr15c11.q)={vdd} v(xarray.xr15c11.qb)=0
+ v(xarray.xr15c12.q)={vdd} v(xarray.xr15c12.qb)=0 v(xarray.xr15c13.q)={vdd} v(xarray.xr15c13.qb)=0
+ v(xarray.xr15c14.q)={vdd} v(xarray.xr15c14.qb)=0 v(xarray.xr15c15.q)={vdd} v(xarray.xr15c15.qb)=0

* output latches
.ic v(xdut.sq0)=0 v(xdut.sqb0)={vdd} v(xdut.sq1)=0 v(xdut.sqb1)={vdd}
+ v(xdut.sq2)=0 v(xdut.sqb2)={vdd} v(xdut.sq3)=0 v(xdut.sqb3)={vdd} v(xdut.sq4)=0 v(xdut.sqb4)={vdd}
+ v(xdut.sq5)=0 v(xdut.sqb5)={vdd} v(xdut.sq6)=0 v(xdut.sqb6)={vdd} v(xdut.sq7)=0 v(xdut.sqb7)={vdd}
+ v(xdut.sq8)=0 v(xdut.sqb8)={vdd} v(xdut.sq9)=0 v(xdut.sqb9)={vdd}
+ v(xdut.sq10)=0 v(xdut.sqb10)={vdd} v(xdut.sq11)=0 v(xdut.sqb11)={vdd}
+ v(xdut.sq12)=0 v(xdut.sqb12)={vdd} v(xdut.sq13)=0 v(xdut.sqb13)={vdd}
+ v(xdut.sq14)=0 v(xdut.sqb14)={vdd} v(xdut.sq15)=0 v(xdut.sqb15)={vdd}

* ============================================================================
* Run
* ============================================================================
.save v(clk) v(vdda) v(vddh) v(vref) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4)
+ v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
+ v(fail_pin) v(xdut.weq)

* registered WE through the pause, 0 after the capturing edge
.meas tran weq_pause max v(xdut.weq) from={21*per} to={33*per}

.tran 1n {68.25*per} 0 100n
.control
run
rusage time
rusage tranpoints
rusage traniter

* waveforms for the read check
set wr_singlescale
set wr_vecnames
let sae = v(xdut.sae)
let rbl0 = v(rbl0)
let rbl1 = v(rbl1)
let rbl2 = v(rbl2)
let rbl3 = v(rbl3)
let rbl4 = v(rbl4)
let rbl5 = v(rbl5)
let rbl6 = v(rbl6)
let rbl7 = v(rbl7)
let rbl8 = v(rbl8)
let rbl9 = v(rbl9)
let rbl10 = v(rbl10)
let rbl11 = v(rbl11)
let rbl12 = v(rbl12)
let rbl13 = v(rbl13)
let rbl14 = v(rbl14)
let rbl15 = v(rbl15)
wrdata testmode.dat clk vdda vddh vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sae rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15

* FAIL after the last compare, and the retention level reached
let fail = v(fail_pin)[length(time) - 1]
print fail
meas tran vdda_min min v(vdda)
.endc
.end
