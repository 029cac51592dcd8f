* stand-in session with a garbled number
* =============================================================================
* garbled.sp    leakage point s1 printed with two decimal points
* =============================================================================
vsupply supply 0 1.8
rload   supply 0 1.8G

.control
set num_threads=1
op
echo SLPOINT si_clkbuf_4 leakage s0 ok 1.0e-09
echo SLPOINT si_clkbuf_4 leakage s1 ok 1.0.0e-09
.endc
.end
