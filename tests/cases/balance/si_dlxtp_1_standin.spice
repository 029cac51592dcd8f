* si_dlxtp_1 stand-in with a slow pull-up
* =============================================================================
* si_dlxtp_1_standin.spice    behavioural latch, pull-up 1.3 times pull-down
* =============================================================================
* While GATE is high the storage node m follows D with a 100 ps time constant,
* and while GATE is low it holds. Q moves towards the level of m through
* 1.3 kOhm up or 1 kOhm down into 5 fF plus the load.
.subckt si_dlxtp_1 D GATE VGND VNB VPB VPWR Q
bstore VGND m i = 1m * (0.5 + 0.5 * tanh((v(GATE,VGND) - v(VPWR,VGND) / 2) / 0.02)) * (v(D,VGND) - v(m,VGND))
cstore m VGND 100f
btarget t VGND v = v(VPWR,VGND) * (0.5 + 0.5 * tanh((v(m,VGND) - v(VPWR,VGND) / 2) / 0.02))
bdrive VGND Q i = (v(t,VGND) - v(Q,VGND)) * (v(t,VGND) > v(Q,VGND) ? 1 / 1300 : 1 / 1000)
cint Q VGND 5f
.ends
