sign of the amplitude loop: the ota output against the amplitude error right after enable
.include cells/blandtail.sp
.include benches/bench_sources.inc
.param vtune=0.1 code0=0 code1=0 code2=0

* Right after enable the tank is quiet, so the hold node lies well under the replica and
* a correct loop drives VCTRL up. Each move of VCTRL counts with the sign of the error: positive
* where it moves against it.
.options method=trap reltol=3e-4
.save v(x1.vctrl) v(x1.vdet) v(x1.vrep)

.control
set noaskquit
tran 10p 80n 0 10p
let error = v(x1.vrep) - v(x1.vdet)
let travel = deriv(v(x1.vctrl)) * ((error gt 0) - (error lt 0))
meas tran against integ travel from=6n to=80n
meas tran error_mean avg error from=6n to=80n
let vctrl_against_error_mv = against * 1e3
let error_mv = error_mean * 1e3
echo error_mv = $&error_mv
echo vctrl_against_error_mv = $&vctrl_against_error_mv
.endc
