* rc delay at two thresholds
* =============================================================================
* rc_delay.sp    two reachable thresholds of an rc step response
* =============================================================================
vstep in 0 pulse(0 1 0.1n 10p 10p 10n 20n)
rload in out 1k
cload out 0 1p

.control
set num_threads=1
tran 10p 5n
foreach level 0.5 0.8
  meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=$level rise=1
  echo SLPOINT rc delay $level ok $&delay
end
.endc
.end
