* stand-in session that prints no tagged line
* =============================================================================
* untagged.sp    leakage values echoed without the tag
* =============================================================================
vsupply supply 0 1.8
rload   supply 0 1.8G

.control
set num_threads=1
op
echo leakage s0 ok 1.0e-09
echo leakage s1 ok 1.0e-09
.endc
.end
