* rc with an unknown subcircuit
* =============================================================================
* rc_unknown.sp    deck whose load reports an error
* =============================================================================
vstep in 0 pulse(0 1 0.1n 10p 10p 10n 20n)
rload in out 1k
xload out 0 nosuchcell
.end
