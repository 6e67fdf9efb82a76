current into a shorted output in retention
* =============================================================================
* ret_short.sp              full retention code into a short
* =============================================================================
.include dut.sp
.include fixture.sp

* With VOUT shorted the comparator sees FB below its threshold in every
* period, so the code climbs to its ceiling and stays there, about 51 us
* after the short at the code law's fastest rate. The operating point of
* that state is the current that the regulator supplies into the short.

* supply and 1 Ohm short
VIN    VIN     0       {vdd}
RSHORT VOUT    SHORTN  1
VISH   SHORTN  0       0

* RETAIN: analog side off, gate held at the preset, every group on
REN    EN      0       1k
RHOLD  VIN     HOLD    1k
RRC0   RC0     0       1k
RRC1   RC1     0       1k
RRC2   RC2     0       1k
RRC3   RC3     0       1k
RRC4   RC4     0       1k
RRC5   RC5     0       1k
RRC6   RC6     0       1k
RRC7   RC7     0       1k

* comparator clock held in its sample phase, test load off
RCLK   VIN     CLK     1k
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}
XLCMP  CMPN    CMP     VIN     0       sg13g2_inv_1

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

.control
op
let short_ma = i(visH) * 1000
let vout_mv  = v(vout) * 1000
if short_ma le 0
  echo "Error: ret_short.sp: no current flows into the short"
else
  echo "short_ma = $&short_ma"
  echo "vout_mv = $&vout_mv"
end
.endc
.end
