loifmixer_iq calibration bench, RF terminated, LO through the buffer
* ------------------------------------------------------------------
* iq_cal.sp  start-up offset searches of both channels
* ------------------------------------------------------------------
* The supply and both reference currents are steady from the start and the
* LO starts at 3 ns. Reset is released after the 20 ns start-up wait, at the
* clock phase of the main bench's search, and the run ends nine clock
* periods later. The times must agree with IQ_CAL_RELEASE and IQ_CAL_STOP
* in measure/bench.py, which checks the release it reads.

.include spice/tank_coil.sp
.include spice/loifmixer_iq.sp
.include benches/include/dut_iq.inc
.include benches/include/reset.inc
.include benches/include/sar_iq.inc

.param lo_start=3n t_release=23n t_stop=203n rf_half=0
.csparam t_stop={t_stop}

* supply and references, steady
Vdd   vdd 0     DC {vdd}
Iref  vdd iref  DC 50u
Irefl vdd irefl DC 50u

.save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(clk) v(rst_n) v(stopi) v(stopq) v(vdd)
+ v(signi) v(halfi) v(mi4) v(mi3) v(mi2) v(mi1) v(mi0)
+ v(signq) v(halfq) v(mq4) v(mq3) v(mq2) v(mq1) v(mq0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 10p $&t_stop 0 10p
wrdata iq_cal.dat v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(clk) v(rst_n) v(stopi) v(stopq) v(vdd) v(signi) v(halfi) v(mi4) v(mi3) v(mi2) v(mi1) v(mi0) v(signq) v(halfq) v(mq4) v(mq3) v(mq2) v(mq1) v(mq0)
.endc
.end
