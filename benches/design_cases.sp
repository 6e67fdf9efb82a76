design cases of the first cut
* =============================================================================
* design_cases.sp           headroom, ceiling gain, floor and leakage
* =============================================================================
.include dut.sp
.include fixture.sp
.include active.sp

* supply, 0.11 mA with the divider, test load off
VIN    VIN     0       {vdd}
RLOAD  VOUT    0       8.5k
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

* regulation loop opened at FB for the amplifier gain
XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP
+      FBD FBE CLAMP CLAMP EQ EQ SERVO SERVO maglo_open
VPROBE FBE     FBD     dc 0 ac 1

* pass leakage at Vsg = 0, output at 0.85 V
XLEAK  VIN VIN LEAKOUT LEAKRD pass
VLEAK  LEAKOUT 0       0.85
VLEAKR LEAKRD  0       0.85

.control
op
let leak_ua = i(vleak) * 1e6
let pair_vgs = @n.xdut.xea.xm2.nsg13_lv_nmos[vgs]
let tail_vdsat = @n.xdut.xea.xmt.nsg13_lv_nmos[vdss]
let headroom_v = pair_vgs + tail_vdsat
let gate_light_v = v(xdut.gate)
echo "pass_leak_ua = $&leak_ua"
echo "pair_vgs_v = $&pair_vgs"
echo "tail_vdsat_v = $&tail_vdsat"
echo "input_headroom_v = $&headroom_v"
echo "gate_light_v = $&gate_light_v"

* standing current of the starved diodes and the pull-up
let diode_up_ua = @n.xdut.xea.xmd1.nsg13_lv_pmos[ids] * 1e6
let diode_down_ua = @n.xdut.xea.xmd2.nsg13_lv_pmos[ids] * 1e6
let pullup_ua = @n.xdut.xea.xmu.nsg13_lv_pmos[ids] * 1e6
echo "diode_up_light_ua = $&diode_up_ua"
echo "diode_down_light_ua = $&diode_down_ua"
echo "pullup_light_ua = $&pullup_ua"

* amplifier gain at the light-load gate voltage
ac dec 10 10 1k
let ea_gain = db(v(xdut.gate) / v(fbe))
meas ac ea_gain_light_db find ea_gain at=10

* amplifier gain with the divider alone
alter rload = 1e12
op
let gate_none_v = v(xdut.gate)
echo "gate_none_v = $&gate_none_v"
let diode_up_ua = @n.xdut.xea.xmd1.nsg13_lv_pmos[ids] * 1e6
let diode_down_ua = @n.xdut.xea.xmd2.nsg13_lv_pmos[ids] * 1e6
let pullup_ua = @n.xdut.xea.xmu.nsg13_lv_pmos[ids] * 1e6
echo "diode_up_none_ua = $&diode_up_ua"
echo "diode_down_none_ua = $&diode_down_ua"
echo "pullup_none_ua = $&pullup_ua"
ac dec 10 10 1k
let ea_gain = db(v(xdut.gate) / v(fbe))
meas ac ea_gain_none_db find ea_gain at=10

* standing current at 5 mA
alter rload = 170
op
let diode_up_ua = @n.xdut.xea.xmd1.nsg13_lv_pmos[ids] * 1e6
let diode_down_ua = @n.xdut.xea.xmd2.nsg13_lv_pmos[ids] * 1e6
let pullup_ua = @n.xdut.xea.xmu.nsg13_lv_pmos[ids] * 1e6
echo "diode_up_5ma_ua = $&diode_up_ua"
echo "diode_down_5ma_ua = $&diode_down_ua"
echo "pullup_5ma_ua = $&pullup_ua"

* gate floor at 10 mA
alter rload = 85
op
let gate_heavy_v = v(xdut.gate)
echo "gate_heavy_v = $&gate_heavy_v"
.endc
.end
