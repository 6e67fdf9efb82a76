* =============================================================================
* ea.sp                     NMOS-input folded cascode error amplifier
* =============================================================================
.subckt ea FB VREF GATE VOUT IBIAS PB PC NC VIN VSS

* tail, 10 uA
XMT    TAIL    IBIAS   VSS     VSS   sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, FB non-inverting
*   20 um2 of gate each for flicker noise, and L = 1 um keeps Vgs plus the
*   tail's Vdsat under 0.65 V at ss_cold
XM1    FOLDP   FB      TAIL    VSS   sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM2    FOLDN   VREF    TAIL    VSS   sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* folding sources, 10 uA each
XMF1   FOLDP   PB      VIN     VIN   sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMF2   FOLDN   PB      VIN     VIN   sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* PMOS cascodes, 5 uA each
XMC1   MIRROR  PC      FOLDP   VIN   sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMC2   GATE    PC      FOLDN   VIN   sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* NMOS low-voltage cascode mirror
XMN1   MIRROR  NC      SINKP   VSS   sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN2   GATE    NC      SINKN   VSS   sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMB1   SINKP   MIRROR  VSS     VSS   sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2   SINKN   MIRROR  VSS     VSS   sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Miller capacitor, 6.3 pF
*   f_u = beta gm1 / (2 pi Cc) near 2 MHz with gm1 about 100 uS
XCC    VOUT    GATE    cap_cmim w=65u l=65u
.ends
