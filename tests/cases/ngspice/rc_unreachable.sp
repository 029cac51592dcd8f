* rc delay with an unreachable second threshold
* =============================================================================
* rc_unreachable.sp    second measure cannot reach its threshold
* =============================================================================
vstep in 0 pulse(0 1 0.1n 10p 10p 10n 20n)
rload in out 1k
cload out 0 1p

.control
set num_threads=1
tran 10p 5n
* The second measure leaves delay at its first value and ngspice still exits 0.
foreach level 0.5 2.0
  meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=$level rise=1
  echo SLPOINT rc delay $level ok $&delay
end
.endc
.end
