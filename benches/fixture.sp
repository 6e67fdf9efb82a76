* =============================================================================
* fixture.sp                references, trim code and logic loads
* =============================================================================
.param code=4 range=0

* output target and window trips of the range
.param target    = {0.85 - 0.1 * range}
.param trip_low  = {range ? 0.7275 : 0.825}
.param trip_high = {range ? 0.7725 : 0.875}
.csparam target    = {target}
.csparam trip_low  = {trip_low}
.csparam trip_high = {trip_high}

* reference and bias current
VREFS  VREFS   0       0.7
RREF   VREFS   VREF    2k
IBIAS  VIN     IBIAS   10u
RBIAS  VIN     IBIAS   10meg

* trim code, static through 1 kOhm
VT0    TRIMS0  0       {vdd * (code - 2 * floor(code / 2))}
VT1    TRIMS1  0       {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VT2    TRIMS2  0       {vdd * floor(code / 4)}
RT0    TRIMS0  TRIM0   1k
RT1    TRIMS1  TRIM1   1k
RT2    TRIMS2  TRIM2   1k

* output range, static through 1 kOhm
VRNG   RANGES  0       {vdd * range}
RRNG   RANGES  RANGE   1k

* test load select through kit inverters, inputs TLN0 and TLN1
XTL0   TL0     TLN0    VIN     0       sg13g2_inv_1
XTL1   TL1     TLN1    VIN     0       sg13g2_inv_1

* window flags into kit inverters
XLUV   UVN     UV      VIN     0       sg13g2_inv_1
XLOV   OVN     OV      VIN     0       sg13g2_inv_1
