dc_code trim: replica integrator1 unity-gain frequency against the trim code
.include trim_replica.inc

* The summer shares the input pins, as in the loop.
vsum_inp sum_inp inp 0
vsum_inn sum_inn inn 0

.control
set num_threads=1
.include trim_search.inc
print trim_code ugf_error_pct
.endc
.end
