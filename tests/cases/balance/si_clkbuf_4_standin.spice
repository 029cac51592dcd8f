* si_clkbuf_4 stand-in with a slow pull-up
* =============================================================================
* si_clkbuf_4_standin.spice    behavioural buffer, pull-up 1.3 times pull-down
* =============================================================================
* A reaches the output stage through 100 kOhm and 1 fF, so both edges share
* about 85 ps. X then moves towards the level of A through 1.3 kOhm up or
* 1 kOhm down into 5 fF plus the load. Skew is about 1% at 0.5 fF and 22% at
* 600 fF, and it passes 10% between the 48 fF and 120 fF loads.
.subckt si_clkbuf_4 A VGND VNB VPB VPWR X
rshare A m 100k
cshare m VGND 1f
btarget t VGND v = v(VPWR,VGND) * (0.5 + 0.5 * tanh((v(m,VGND) - v(VPWR,VGND) / 2) / 0.02))
bdrive VGND X i = (v(t,VGND) - v(X,VGND)) * (v(t,VGND) > v(X,VGND) ? 1 / 1300 : 1 / 1000)
cint X VGND 5f
.ends
