* si_dlxtp_1 stand-in with known least GATE widths
* =============================================================================
* si_dlxtp_1_standin.sp    behavioural latch with known least widths
* =============================================================================
* While GATE rises above 0 V a current of irise (D high) or ifall (D low) moves
* Q towards D, weighted by v(GATE)/v(VPWR). For a pulse of width w >= 100 ps
* between the 50% points of 100 ps edges it delivers that current for w, and Q
* crosses mid-supply on cint plus the load at w = (cint + load) vpwr / 2 / current:
*   store 1, 5 fF     128.571 ps      store 0, 5 fF     321.429 ps
*   store 1, 150 fF   501.429 ps      store 0, 150 fF  1253.571 ps
* Once GATE is back at 0 V the hold drives Q to the rail on its side of
* mid-supply. x is the complement of Q, as the storage node of the cell.
.subckt si_dlxtp_1 D GATE VGND VNB VPB VPWR Q params: cint=45f irise=350u ifall=140u
cint   Q VGND {cint}
bwrite VGND Q i = v(GATE,VGND)/v(VPWR,VGND) * (v(D,VGND) > v(VPWR,VGND)/2 ? {irise} : {ifall})
+                 * tanh(v(D,Q)/0.01)
bhold  VGND Q i = (v(GATE,VGND) < 1e-6 ? 1e-4 : 0)
+                 * (v(VPWR,VGND)/2 * (1 + tanh((v(Q,VGND) - v(VPWR,VGND)/2)/0.05)) - v(Q,VGND))
bx     x VGND v = v(VPWR,VGND) - v(Q,VGND)
.ends
