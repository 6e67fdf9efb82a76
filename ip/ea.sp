* =============================================================================
* ea.sp                     error amplifier, starved loads and push-pull output
* =============================================================================
.subckt ea FB VREF GATE VOUT IBIAS PB PC NC SERVO_AMP SERVO_GATE EN HOLD VIN VSS
* PC is not used here. The port stays so that every cell shares the bias lines.

* enable and hold complements
XMEP   ENB     EN      VIN     VIN   sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN   ENB     EN      VSS     VSS   sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP   HOLDB   HOLD    VIN     VIN   sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN   HOLDB   HOLD    VSS     VSS   sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, 20 uA
XMT    TAIL    IBIAS   VSS     VSS   sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* cascode level on the tail
*   The narrow, long diode at 1 uA stands about 0.15 V above the cascodes'
*   Vgs, so the pair drains follow TAIL at every corner. Its current comes
*   out of the tail.
XMPC   BIASC   PB      VIN     VIN   sg13_lv_pmos w=3.33u l=1u ng=1 as=1.132p ad=1.132p ps=7.34u pd=7.34u
XMCB   BIASC   BIASC   TAIL    VSS   sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, FB non-inverting
*   20 um2 of gate each for flicker noise, and L = 1 um keeps Vgs plus the
*   tail's Vdsat under 0.65 V at ss_cold
XM1    LOWP    FB      TAIL    VSS   sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM2    LOWN    VREF    TAIL    VSS   sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* pair cascodes
*   The pair alone has 10 uS of output conductance, which would set the
*   gain at UP and DOWN.
XMK1   UP      BIASC   LOWP    VSS   sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMK2   DOWN    BIASC   LOWN    VSS   sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* starved loads
*   The fixed sources take about 8.3 uA of each 9.5 uA half and the servo
*   sources all but the 0.3 uA that the diodes carry, so UP and DOWN have
*   about 21 dB of gain while the whole signal current still reaches them.
*   Each servo source is one more finger of its fixed source, so it stays
*   saturated with UP a diode drop below VIN.
XMS1   UP      PB      VIN     VIN   sg13_lv_pmos w=23.76u l=1u ng=8 as=5.405p ad=4.514p ps=33.34u pd=26.8u
XMS2   DOWN    PB      VIN     VIN   sg13_lv_pmos w=23.76u l=1u ng=8 as=5.405p ad=4.514p ps=33.34u pd=26.8u
XMV1   UP      SERVO_GATE VIN  VIN   sg13_lv_pmos w=2.97u l=1u ng=1 as=1.01p ad=1.01p ps=6.62u pd=6.62u
XMV2   DOWN    SERVO_GATE VIN  VIN   sg13_lv_pmos w=2.97u l=1u ng=1 as=1.01p ad=1.01p ps=6.62u pd=6.62u
XMD1   UP      UP      VIN     VIN   sg13_lv_pmos w=8u l=0.5u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMD2   DOWN    DOWN    VIN     VIN   sg13_lv_pmos w=8u l=0.5u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* standing current servo
*   The two diode copies in series pass about a quarter of the smaller
*   diode current, so a swing that starves one diode lowers SRV and gives
*   both diodes more current, where a sum of copies would starve the one
*   that slews. The sink is four 1u/16u devices at the density of the
*   IBIAS diode, 1/128 of IBIAS, so the diodes stand near 0.3 uA.
XMC1   MID     UP      VIN     VIN   sg13_lv_pmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMC2   SRV     DOWN    MID     VIN   sg13_lv_pmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMR1   SRV     IBIAS   REF1    VSS   sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2   REF1    IBIAS   REF2    VSS   sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3   REF2    IBIAS   REF3    VSS   sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4   REF3    IBIAS   VSS     VSS   sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
*   The gain device is long, so its small gm and the 1 pF at SRV put the
*   servo's crossover near 0.2 MHz, an eighth of the regulation loop's.
*   Its PMOS diode is one finger of the servo sources' size, so SERVO_GATE
*   copies its current one to one into each servo source.
XMA    SERVO_AMP SRV   VSS     VSS   sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB    SERVO_AMP SERVO_AMP VIN VIN   sg13_lv_pmos w=2.97u l=1u ng=1 as=1.01p ad=1.01p ps=6.62u pd=6.62u
*   26 um square of cap_cmim, about 1 pF: the servo's dominant pole
XCS    SRV     VSS     cap_cmim w=26u l=26u
*   SRV is held low while the bias is off, because a floating SRV would
*   turn XMA on and draw microamps through the servo diode. The switch
*   discharges SRV into EN, so while EN is high its gate sits 0.33 V below
*   both terminals. With its source on VSS it leaked about 13 nA into the
*   78 nA reference at ff_hot and raised the standing current by 12 %.
XMSR   SRV     ENB     EN      VSS   sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* push-pull output, 5/8 of the diode current
*   The pull-up is one device from VIN with a driven gate, so it keeps
*   about 25 dB with GATE 0.11 V below VIN at ff_hot. The ratio sets f_u
*   near 1.8 MHz at tt.
XMU    PULLUP  UP      VIN     VIN   sg13_lv_pmos w=5u l=0.5u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
XMM    MIRROR  DOWN    VIN     VIN   sg13_lv_pmos w=8u l=0.5u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMN0   MIRROR  MIRROR  VSS     VSS   sg13_lv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMDN   SINK    MIRROR  VSS     VSS   sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
*   The cascode is wide so that the full 6 uA sink still passes at the floor.
XMDC   PULLDOWN NC     SINK    VSS   sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output switches, open while HOLD is high
*   The pull-up switch is in the drain with its gate at VSS: in triode near
*   the ceiling, and a cascode on the gate's low side. The sink's switch is a
*   transmission gate above its cascode, because at the 0.2 uA standing
*   current the cascode's source is a high impedance, and a switch under it
*   made a pole there that cost 1.1 deg at 0.1 mA (schematic, tt).
XMHU   GATE    HOLD    PULLUP  VIN   sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMHP   GATE    HOLD    PULLDOWN VIN  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMHN   GATE    HOLDB   PULLDOWN VSS  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* preset, the pass array's conduction edge
*   One diode of 64 pass fingers on 0.5 uA puts the 640 fingers near 5 uA,
*   and the gate with Cc settles on it within about 5 us of EN rising. The
*   copy is 13 um long because a 1 um wide copy reads about 30 % above its
*   size ratio to the IBIAS diode. With the bias off nothing sinks PRESET,
*   which then rises to VIN.
XMPD   PRESET  PRESET  VIN     VIN   sg13_lv_pmos w=64u l=0.2u ng=64 as=12.46p ad=12.16p ps=90.92u pd=88.32u
XMPI   PRESET  IBIAS   VSS     VSS   sg13_lv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold switch
*   A PMOS alone, because PRESET never sits more than a threshold below
*   VIN, so its gate at VSS always has the drive, and it adds half the
*   junction of a transmission gate to GATE. Long, for leakage.
XMH    GATE    HOLDB   PRESET  VIN   sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Miller capacitor, 6.3 pF, with its zero resistor
*   About 4 kOhm in series puts a left-half-plane zero near 6 MHz, which
*   returns the phase that the poles at UP, DOWN and MIRROR take near the
*   crossover. It buys 13 deg at 0.1 mA and leaves 20 dB of gain margin.
XCC    VOUT    CCZ     cap_cmim w=65u l=65u
XRZ    CCZ     GATE    VSS  rppd w=1u l=15u
.ends
