supply rejection at 10 kHz
* =============================================================================
* psrr.sp                   supply rejection at 5 mA
* =============================================================================
.include dut.sp
.include fixture.sp
.include active.sp

* supply with ripple, 5 mA load and test load off
VIN    VIN     0       {vdd} ac 1
RLOAD  VOUT    0       {target / 5m}
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

.control
ac dec 20 100 100meg
let rejection = -db(v(vout))
meas ac psrr_db find rejection at=10k
meas ac psrr_1mhz_db find rejection at=1meg
meas ac psrr_worst_db min rejection

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr.dat rejection
.endc
.end
