* =============================================================================
* stability.sp              loop gain by double injection, phase margin
* =============================================================================
* The loop is broken between PROBE_DRIVE (the driving cell's port) and
* PROBE_SENSE (the receiving cell's port). A voltage run and a current run
* are combined as T = (Tv Ti - 1) / (Tv + Ti + 2), which holds whatever the
* impedances on either side of the break.
VINJ   PROBE_SENSE PROBE_DRIVE dc 0 ac 1
IINJ   0       PROBE_SENSE dc 0 ac 0

.control
ac dec 40 100 1g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100 1g

* combine the two runs
let tv = -ac1.v(probe_drive) / ac1.v(probe_sense)
let iy = ac2.i(vinj)
let ti = iy / (1 - iy)
let t = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180 / pi * cph(t)
let frequency = real(ac1.frequency)
settype decibel gain_db
meas ac crossover_hz when gain_db=0
meas ac dc_gain_db find gain_db at=100
meas ac phase_at_crossover find phase_deg at=crossover_hz
let pm_deg = phase_at_crossover + 180
echo "pm_deg = $&pm_deg"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain_db phase_deg
.endc
