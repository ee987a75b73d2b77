* ------------------------------------------------------------------
* timing.inc  bench event times
* ------------------------------------------------------------------
* Written by python3 -m measure.bench timing (make timing) from the
* times in measure/bench.py. Edit those, never this file.

.param rf_at              = 80n
.param clock_period       = 20n
.param trim_minus_at      = 200n
.param trim_zero_at       = 400n
.param trim_stop          = 520n
.param cal_valid          = 3n
.param cal_release_plus   = 103n
.param cal_switch         = 270n
.param cal_release_minus  = 383n
.param cal_stop           = 550n

* control-section copies of the stop times
.csparam trim_stop={trim_stop}
.csparam cal_stop={cal_stop}
