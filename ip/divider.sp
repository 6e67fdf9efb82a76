* =============================================================================
* divider.sp                feedback string, trim mux and window taps
* =============================================================================

* -----------------------------------------------------------------------------
* divider
* -----------------------------------------------------------------------------
.subckt divider VOUT FB WLO WHI
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15
+ RSEL RSELN VIN VSS

* Every segment but the four short ones is 16 um long and is graded by its
* width alone. The head resistance scales as 1/w like the body, so it takes
* the same share of each such segment and cancels in every ratio at every
* corner and temperature. The short segments hold 10 to 64 ohm, a third of
* it head, whose temperature and corner spread differ from the body's. They
* move the taps by up to 0.01 % between tt and ss_hot, a hundredth of a trim
* step.

* upper string, VOUT to range 0 code 0, with the range 1 taps
*   Its total is that of the five 2 um and one 2.8 um segments it replaces,
*   so the range 0 taps keep their ratios. The short segments place WLO1 and
*   WHI1 at 0.7275 and 0.7725 V, next to the code 1 and code 6 taps. The
*   widths are set on the kit's model at tt, which reads up to 0.3 % below
*   260 l / (w + 0.006) + 70 / w ohm on the narrow segments.
XRU1   VOUT  T8    VSS  rppd w=1.845u  l=16u
XRU2   T8    WLO1  VSS  rppd w=4.505u  l=16u
XRU3   WLO1  T9    VSS  rppd w=3.15u   l=0.5u
XRU4   T9    T10   VSS  rppd w=4.33u   l=16u
XRU5   T10   T11   VSS  rppd w=4.44u   l=16u
XRU6   T11   T12   VSS  rppd w=4.54u   l=16u
XRU7   T12   T13   VSS  rppd w=4.65u   l=16u
XRU8   T13   T14   VSS  rppd w=4.76u   l=16u
XRU9   T14   WHI1  VSS  rppd w=3.555u  l=0.5u
XRU10  WHI1  T15   VSS  rppd w=5.205u  l=16u
XRU11  T15   U1    VSS  rppd w=2.61u   l=16u
XRU12  U1    T0    VSS  rppd w=2.615u  l=16u

* range 0 taps, 1.17 % apart in VOUT
XRS1   T0    WLO0  VSS  rppd w=4.86u   l=16u
XRS2   WLO0  T1    VSS  rppd w=17.155u l=0.5u
XRS3   T1    T2    VSS  rppd w=4.91u   l=16u
XRS4   T2    T3    VSS  rppd w=5.03u   l=16u
XRS5   T3    T4    VSS  rppd w=5.15u   l=16u
XRS6   T4    T5    VSS  rppd w=5.27u   l=16u
XRS7   T5    T6    VSS  rppd w=5.395u  l=16u
XRS8   T6    WHI0  VSS  rppd w=19.225u l=0.5u
XRS9   WHI0  T7    VSS  rppd w=5.595u  l=16u

* lower string, code 7 to VSS
XRB32  T7    B31   VSS  rppd w=2u      l=16u
XRB31  B31   B30   VSS  rppd w=2u      l=16u
XRB30  B30   B29   VSS  rppd w=2u      l=16u
XRB29  B29   B28   VSS  rppd w=2u      l=16u
XRB28  B28   B27   VSS  rppd w=2u      l=16u
XRB27  B27   B26   VSS  rppd w=2u      l=16u
XRB26  B26   B25   VSS  rppd w=2u      l=16u
XRB25  B25   B24   VSS  rppd w=2u      l=16u
XRB24  B24   B23   VSS  rppd w=2u      l=16u
XRB23  B23   B22   VSS  rppd w=2u      l=16u
XRB22  B22   B21   VSS  rppd w=2u      l=16u
XRB21  B21   B20   VSS  rppd w=2u      l=16u
XRB20  B20   B19   VSS  rppd w=2u      l=16u
XRB19  B19   B18   VSS  rppd w=2u      l=16u
XRB18  B18   B17   VSS  rppd w=2u      l=16u
XRB17  B17   B16   VSS  rppd w=2u      l=16u
XRB16  B16   B15   VSS  rppd w=2u      l=16u
XRB15  B15   B14   VSS  rppd w=2u      l=16u
XRB14  B14   B13   VSS  rppd w=2u      l=16u
XRB13  B13   B12   VSS  rppd w=2u      l=16u
XRB12  B12   B11   VSS  rppd w=2u      l=16u
XRB11  B11   B10   VSS  rppd w=2u      l=16u
XRB10  B10   B09   VSS  rppd w=2u      l=16u
XRB09  B09   B08   VSS  rppd w=2u      l=16u
XRB08  B08   B07   VSS  rppd w=2u      l=16u
XRB07  B07   B06   VSS  rppd w=2u      l=16u
XRB06  B06   B05   VSS  rppd w=2u      l=16u
XRB05  B05   B04   VSS  rppd w=2u      l=16u
XRB04  B04   B03   VSS  rppd w=2u      l=16u
XRB03  B03   B02   VSS  rppd w=2u      l=16u
XRB02  B02   B01   VSS  rppd w=2u      l=16u
XRB01  B01   VSS   VSS  rppd w=2u      l=16u

* trim mux, one transmission gate a tap, T8 to T15 for range 1
*   The PMOS carries the tap at ss_cold, where the NMOS has only 0.44 V of
*   drive. Its 4 um keep the switch near 3.6 kOhm there, below the string's
*   own 10 to 14 kOhm at the range 0 taps (2 to 8 kOhm at the range 1 taps),
*   at the cost of a 20 mV kick on FB for 10 ns when the code changes.
XMTN0  T0    SEL0   FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP0  T0    SELN0  FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN1  T1    SEL1   FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP1  T1    SELN1  FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN2  T2    SEL2   FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP2  T2    SELN2  FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN3  T3    SEL3   FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP3  T3    SELN3  FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN4  T4    SEL4   FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP4  T4    SELN4  FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN5  T5    SEL5   FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP5  T5    SELN5  FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN6  T6    SEL6   FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP6  T6    SELN6  FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN7  T7    SEL7   FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP7  T7    SELN7  FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN8  T8    SEL8   FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP8  T8    SELN8  FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN9  T9    SEL9   FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP9  T9    SELN9  FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN10 T10   SEL10  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP10 T10   SELN10 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN11 T11   SEL11  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP11 T11   SELN11 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN12 T12   SEL12  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP12 T12   SELN12 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN13 T13   SEL13  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP13 T13   SELN13 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN14 T14   SEL14  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP14 T14   SELN14 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN15 T15   SEL15  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP15 T15   SELN15 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* window taps of the selected range
*   The comparator inputs draw no current, so small gates suffice.
XMWLN0 WLO0  RSELN WLO  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMWLP0 WLO0  RSEL  WLO  VIN  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMWLN1 WLO1  RSEL  WLO  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMWLP1 WLO1  RSELN WLO  VIN  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMWHN0 WHI0  RSELN WHI  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMWHP0 WHI0  RSEL  WHI  VIN  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMWHN1 WHI1  RSEL  WHI  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMWHP1 WHI1  RSELN WHI  VIN  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
