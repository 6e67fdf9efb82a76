* =============================================================================
* trim_decode.sp            3-to-8 decode driving the divider mux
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
* one code, SEL high and SELN low while A, B and C are all high
* -----------------------------------------------------------------------------
.subckt trim_decode_select SEL SELN A B C VIN VSS

* NAND3
XMN1   SELN  A     N1   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2   N1    B     N2   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3   N2    C     VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1   SELN  A     VIN  VIN  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2   SELN  B     VIN  VIN  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3   SELN  C     VIN  VIN  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* true output
XINV   SELN  SEL   VIN  VSS  trim_decode_inverter
.ends

* -----------------------------------------------------------------------------
* trim_decode
* -----------------------------------------------------------------------------
.subckt trim_decode TRIM0 TRIM1 TRIM2 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 VIN VSS

* complements
XINV0  TRIM0 TRIM0N VIN VSS  trim_decode_inverter
XINV1  TRIM1 TRIM1N VIN VSS  trim_decode_inverter
XINV2  TRIM2 TRIM2N VIN VSS  trim_decode_inverter

* code 7 selects the lowest tap, so it gives the highest VOUT
XSEL0  SEL0  SELN0 TRIM0N TRIM1N TRIM2N VIN VSS trim_decode_select
XSEL1  SEL1  SELN1 TRIM0  TRIM1N TRIM2N VIN VSS trim_decode_select
XSEL2  SEL2  SELN2 TRIM0N TRIM1  TRIM2N VIN VSS trim_decode_select
XSEL3  SEL3  SELN3 TRIM0  TRIM1  TRIM2N VIN VSS trim_decode_select
XSEL4  SEL4  SELN4 TRIM0N TRIM1N TRIM2  VIN VSS trim_decode_select
XSEL5  SEL5  SELN5 TRIM0  TRIM1N TRIM2  VIN VSS trim_decode_select
XSEL6  SEL6  SELN6 TRIM0N TRIM1  TRIM2  VIN VSS trim_decode_select
XSEL7  SEL7  SELN7 TRIM0  TRIM1  TRIM2  VIN VSS trim_decode_select

* wire load
CW1    TRIM0N VSS  2f
CW2    TRIM1N VSS  2f
CW3    TRIM2N VSS  2f
.ends
