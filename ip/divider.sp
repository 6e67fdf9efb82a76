* =============================================================================
* divider.sp                feedback string, trim mux and window taps
* =============================================================================

* -----------------------------------------------------------------------------
* divider
* -----------------------------------------------------------------------------
.subckt divider VOUT FB WLO WHI SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 VIN VSS

* Every string segment is 16 um long and is graded by its width alone. The
* head resistance scales as 1/w like the body, so it takes the same share of
* every segment and cancels in each ratio at every corner and temperature.
* The two short segments hold 10 to 12 ohm, too little to matter.

* upper string, VOUT to code 0
XRU1   VOUT  U1    VSS  rppd w=2u      l=16u
XRU2   U1    U2    VSS  rppd w=2u      l=16u
XRU3   U2    U3    VSS  rppd w=2u      l=16u
XRU4   U3    U4    VSS  rppd w=2u      l=16u
XRU5   U4    U5    VSS  rppd w=2u      l=16u
XRU6   U5    T0    VSS  rppd w=2.8u    l=16u

* graded taps, 1.17 % apart in VOUT
XRS1   T0    WLO   VSS  rppd w=4.86u   l=16u
XRS2   WLO   T1    VSS  rppd w=17.155u l=0.5u
XRS3   T1    T2    VSS  rppd w=4.91u   l=16u
XRS4   T2    T3    VSS  rppd w=5.03u   l=16u
XRS5   T3    T4    VSS  rppd w=5.15u   l=16u
XRS6   T4    T5    VSS  rppd w=5.27u   l=16u
XRS7   T5    T6    VSS  rppd w=5.395u  l=16u
XRS8   T6    WHI   VSS  rppd w=19.225u l=0.5u
XRS9   WHI   T7    VSS  rppd w=5.595u  l=16u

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

* trim mux, one transmission gate a tap
*   The PMOS carries the tap at ss_cold, where the NMOS has only 0.44 V of
*   drive. Its 4 um keep the switch near 3.6 kOhm there, below the string's
*   own 13.8 kOhm, at the cost of a 20 mV kick on FB for 10 ns when the code
*   changes.
XMTN0  T0    SEL0  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP0  T0    SELN0 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN1  T1    SEL1  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP1  T1    SELN1 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN2  T2    SEL2  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP2  T2    SELN2 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN3  T3    SEL3  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP3  T3    SELN3 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN4  T4    SEL4  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP4  T4    SELN4 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN5  T5    SEL5  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP5  T5    SELN5 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN6  T6    SEL6  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP6  T6    SELN6 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN7  T7    SEL7  FB   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP7  T7    SELN7 FB   VIN  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends
