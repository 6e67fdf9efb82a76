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
set voltage_run = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100 1g
set current_run = $curplot

* combine the two runs
*   The runs are named as they were made, because a bench may run operating
*   points first, which move ngspice's plot numbers.
let tv = -{$voltage_run}.v(probe_drive) / {$voltage_run}.v(probe_sense)
let iy = {$current_run}.i(vinj)
let ti = iy / (1 - iy)
let t = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180 / pi * cph(t)
let frequency = real({$voltage_run}.frequency)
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
