* =============================================================================
* no_transistor.spice    nocell_1 holding capacitors only
* =============================================================================
.subckt nocell_1 A VGND VPWR Y
C0 A Y 0.1f
.ends
