* feedback source that stops a transient
* =============================================================================
* feedback_abort.sp    transient aborted by a timestep too small
* =============================================================================
vstep in 0 pulse(0 1 0.1n 1f 1f 10n 20n)
bloop out 0 v = v(out) > 0.5 ? 0 : v(in)*2
rload out 0 1k
.end
