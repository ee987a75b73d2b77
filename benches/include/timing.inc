* ------------------------------------------------------------------
* timing.inc  bench event times
* ------------------------------------------------------------------
* Written by python3 -m measure.bench timing (make timing) from the
* times in measure/bench.py. Edit those, never this file.

.param cal_valid          = 3n
.param cal_release_plus   = 23n
.param cal_switch         = 190n
.param cal_release_minus  = 223n
.param cal_stop           = 390n

* control-section copy of the stop time
.csparam cal_stop={cal_stop}
