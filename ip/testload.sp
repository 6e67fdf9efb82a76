* =============================================================================
* testload.sp               switched 0.1 / 5 / 10 mA test load
* =============================================================================
.subckt testload VOUT TL0 TL1 IB EN VIN VSS

* -----------------------------------------------------------------------------
* decode
* -----------------------------------------------------------------------------
* Segment A is on for every code but 00, B for TL1 and C for 11, so the
* three segments (0.1, 4.9 and 5 mA) add up. EN low turns every segment off.

* enable complement
XMEP   ENB  EN   VIN  VIN  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN   ENB  EN   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* A off, OAI21
XMD1   AX   TL0  VIN  VIN  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMD2   OFFA TL1  AX   VIN  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMD13  OFFA EN   VIN  VIN  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMD3   OFFA TL0  AY   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMD4   OFFA TL1  AY   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMD14  AY   EN   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* bias enable
XMD5   ON   OFFA VIN  VIN  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMD6   ON   OFFA VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* B off, NAND2
XMD7   OFFB TL1  VIN  VIN  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMD15  OFFB EN   VIN  VIN  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMD8   OFFB TL1  BX   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMD16  BX   EN   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* C off, NAND3
XMD9   OFFC TL0  VIN  VIN  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMD10  OFFC TL1  VIN  VIN  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMD17  OFFC EN   VIN  VIN  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMD11  OFFC TL0  CX   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMD12  CX   TL1  CY   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMD18  CY   EN   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* -----------------------------------------------------------------------------
* bias
* -----------------------------------------------------------------------------
* IB diode, 0.5 uA a finger
*   L = 4 um holds the Vds error of the reference leg to 3 to 11 %. Fed by
*   the bias cell, the steps lie within 7 % of 0.1, 5 and 10 mA at the four
*   corners and within 9 % on fast devices at -20 C and 1.32 V.
XMR1   IB   IB   VSS  VSS  sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u

* PMOS reference, 1 uA, 0.2 uA a finger
*   cut off and pulled up with the load off, so TL = 00 draws no VIN current
XMR2   PX   IB   VSS  VSS  sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
XMR3   PB   ON   PX   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4   PB   PB   VIN  VIN  sg13_lv_pmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
XMR5   PB   ON   VIN  VIN  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -----------------------------------------------------------------------------
* source switches
* -----------------------------------------------------------------------------
* The sinks sit on SA and SBC, which float when their segments are off. The
* stack cuts the sink leakage at ff_hot from 17 uA (Vgs = 0) to under 0.5 uA.
* Each switch gate falls slowly (3 to 5 us to 0.45 V), so a switch opens only
* after its sinks have ramped down and never cuts the load current.

* A switch gate, fast rise, starved fall
XMW1   DA   OFFA VIN  VIN  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW2   DA   OFFA DAN  VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW3   DAN  IB   VSS  VSS  sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW4   VSS  DA   VSS  VSS  sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* BC switch gate, fast rise, starved fall
XMW5   DBC  OFFB VIN  VIN  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW6   DBC  OFFB DBN  VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW7   DBN  IB   VSS  VSS  sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW8   VSS  DBC  VSS  VSS  sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* switches, 40 mV or less at full current
XMW9   SA   DA   VSS  VSS  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMW10  SBC  DBC  VSS  VSS  sg13_lv_nmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u

* switch and sink gates low while EN is low
*   With the bias off the starved pull-downs cannot discharge these gates,
*   and leakage would lift them during a long retention. Long, so that
*   their own leakage stays off the 0.6 uA that charges GA.
XMO1   DA   ENB  VSS  VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO2   DBC  ENB  VSS  VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO3   GA   ENB  VSS  VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO4   GB   ENB  VSS  VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO5   GC   ENB  VSS  VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* -----------------------------------------------------------------------------
* segment A, 0.1 mA
* -----------------------------------------------------------------------------
* Each sink gate is charged by its own reference current and settles on its
* diode, so the load edge is set by the gate capacitance over that current.
* The diode is one finger of the sink, because a diode of another width reads
* up to 35 % off at ss_cold from the narrow-width effect. The pull-down takes
* a tenth of the reference (a quarter in A), which matches the fall to the rise.

* starved driver, 0.6 uA up, 0.17 uA down
XMA1   AP   PB   VIN  VIN  sg13_lv_pmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
XMA2   GA   OFFA AP   VIN  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA3   GA   OFFA AN   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA4   AN   IB   VSS  VSS  sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* diode and sink, 1:142
*   L = 4 um gives the gate capacitance for a 1 us edge at 0.6 uA
XMA5   GA   GA   SA   VSS  sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA6   VOUT GA   SA   VSS  sg13_lv_nmos w=71u l=4u ng=142 as=13.64p ad=13.49p ps=126.6u pd=125u

* -----------------------------------------------------------------------------
* segment B, 4.9 mA
* -----------------------------------------------------------------------------
* starved driver, 5 uA up, 0.5 uA down
XMB1   BP   PB   VIN  VIN  sg13_lv_pmos w=25u l=2u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u
XMB2   GB   OFFB BP   VIN  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB3   GB   OFFB BN   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB4   BN   IB   VSS  VSS  sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* diode and sink, 1:890
XMB5   GB   GB   SBC  VSS  sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB6   VOUT GB   SBC  VSS  sg13_lv_nmos w=445u l=2u ng=890 as=84.7p ad=84.55p ps=784.8u pd=783.2u

* -----------------------------------------------------------------------------
* segment C, 5 mA
* -----------------------------------------------------------------------------
* starved driver, 5 uA up, 0.5 uA down
XMC1   CP   PB   VIN  VIN  sg13_lv_pmos w=25u l=2u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u
XMC2   GC   OFFC CP   VIN  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3   GC   OFFC CN   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC4   CN   IB   VSS  VSS  sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* diode and sink, 1:912
XMC5   GC   GC   SBC  VSS  sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC6   VOUT GC   SBC  VSS  sg13_lv_nmos w=456u l=2u ng=912 as=86.79p ad=86.64p ps=804.2u pd=802.6u

* wire load, removed once drawn
CW1    PB   VIN  5f
CW2    IB   VSS  5f
CW3    GA   VSS  5f
CW4    GB   VSS  5f
CW5    GC   VSS  5f
CW6    DA   VSS  5f
CW7    DBC  VSS  5f
.ends
