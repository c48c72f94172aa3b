* ==============================================================================
* session_rc.sp    RC driven through an altered gain
* ==============================================================================
vramp ramp 0 pwl(0 0 10n 1)
edrive drive 0 ramp 0 0
rload drive out 1k
cload out 0 1p
.option method=gear
.control
set num_threads=1
save v(out)
.endc
.end
