* =============================================================================
* trim_decode.sp            range and trim decode driving the divider mux
* =============================================================================

* -----------------------------------------------------------------------------
* inverter
* -----------------------------------------------------------------------------
.subckt trim_decode_inverter IN OUT VIN VSS

* the NMOS leaks least at minimum L (halo) and the PMOS at long L, which
* holds the static current to a few nA at ff_hot
XMN    OUT   IN    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP    OUT   IN    VIN  VIN  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

* -----------------------------------------------------------------------------
* one tap, SEL high and SELN low while A, B, C and D are all high
* -----------------------------------------------------------------------------
.subckt trim_decode_select SEL SELN A B C D VIN VSS

* NAND4
XMN1   SELN  A     N1   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2   N1    B     N2   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3   N2    C     N3   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4   N3    D     VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1   SELN  A     VIN  VIN  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2   SELN  B     VIN  VIN  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3   SELN  C     VIN  VIN  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4   SELN  D     VIN  VIN  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* true output
XINV   SELN  SEL   VIN  VSS  trim_decode_inverter
.ends

* -----------------------------------------------------------------------------
* trim_decode
* -----------------------------------------------------------------------------
.subckt trim_decode TRIM0 TRIM1 TRIM2 RANGE
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15
+ RSEL RSELN VIN VSS

* complements
XINV0  TRIM0 TRIM0N VIN VSS  trim_decode_inverter
XINV1  TRIM1 TRIM1N VIN VSS  trim_decode_inverter
XINV2  TRIM2 TRIM2N VIN VSS  trim_decode_inverter
XINVR  RANGE RSELN  VIN VSS  trim_decode_inverter

* range select of the window taps, buffered
XBUFR  RSELN RSEL   VIN VSS  trim_decode_inverter

* range 0, taps T0 to T7
*   code 7 selects the lowest tap of its range, so it gives the highest VOUT
XSEL0  SEL0  SELN0  TRIM0N TRIM1N TRIM2N RSELN VIN VSS trim_decode_select
XSEL1  SEL1  SELN1  TRIM0  TRIM1N TRIM2N RSELN VIN VSS trim_decode_select
XSEL2  SEL2  SELN2  TRIM0N TRIM1  TRIM2N RSELN VIN VSS trim_decode_select
XSEL3  SEL3  SELN3  TRIM0  TRIM1  TRIM2N RSELN VIN VSS trim_decode_select
XSEL4  SEL4  SELN4  TRIM0N TRIM1N TRIM2  RSELN VIN VSS trim_decode_select
XSEL5  SEL5  SELN5  TRIM0  TRIM1N TRIM2  RSELN VIN VSS trim_decode_select
XSEL6  SEL6  SELN6  TRIM0N TRIM1  TRIM2  RSELN VIN VSS trim_decode_select
XSEL7  SEL7  SELN7  TRIM0  TRIM1  TRIM2  RSELN VIN VSS trim_decode_select

* range 1, taps T8 to T15
XSEL8  SEL8  SELN8  TRIM0N TRIM1N TRIM2N RSEL  VIN VSS trim_decode_select
XSEL9  SEL9  SELN9  TRIM0  TRIM1N TRIM2N RSEL  VIN VSS trim_decode_select
XSEL10 SEL10 SELN10 TRIM0N TRIM1  TRIM2N RSEL  VIN VSS trim_decode_select
XSEL11 SEL11 SELN11 TRIM0  TRIM1  TRIM2N RSEL  VIN VSS trim_decode_select
XSEL12 SEL12 SELN12 TRIM0N TRIM1N TRIM2  RSEL  VIN VSS trim_decode_select
XSEL13 SEL13 SELN13 TRIM0  TRIM1N TRIM2  RSEL  VIN VSS trim_decode_select
XSEL14 SEL14 SELN14 TRIM0N TRIM1  TRIM2  RSEL  VIN VSS trim_decode_select
XSEL15 SEL15 SELN15 TRIM0  TRIM1  TRIM2  RSEL  VIN VSS trim_decode_select

* wire load
CW1    TRIM0N VSS  2f
CW2    TRIM1N VSS  2f
CW3    TRIM2N VSS  2f
CW4    RSELN  VSS  4f
CW5    RSEL   VSS  4f
.ends
