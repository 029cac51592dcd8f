* rc step response for pipe sessions
* =============================================================================
* rc_pipe.sp    rc step response driven a step at a time
* =============================================================================
vstep in 0 pulse(0 1 0.1n 10p 10p 10n 20n)
rload in out 1k
cload out 0 1p
.end
