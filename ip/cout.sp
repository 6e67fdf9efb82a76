* =============================================================================
* cout.sp                   100 pF output capacitor, cap_cmim array
* =============================================================================
.subckt cout VOUT VSS

* 16 plates of 65 x 65 um, 6.3 pF each
XC1    VOUT    VSS     cap_cmim w=65u l=65u
XC2    VOUT    VSS     cap_cmim w=65u l=65u
XC3    VOUT    VSS     cap_cmim w=65u l=65u
XC4    VOUT    VSS     cap_cmim w=65u l=65u
XC5    VOUT    VSS     cap_cmim w=65u l=65u
XC6    VOUT    VSS     cap_cmim w=65u l=65u
XC7    VOUT    VSS     cap_cmim w=65u l=65u
XC8    VOUT    VSS     cap_cmim w=65u l=65u
XC9    VOUT    VSS     cap_cmim w=65u l=65u
XC10   VOUT    VSS     cap_cmim w=65u l=65u
XC11   VOUT    VSS     cap_cmim w=65u l=65u
XC12   VOUT    VSS     cap_cmim w=65u l=65u
XC13   VOUT    VSS     cap_cmim w=65u l=65u
XC14   VOUT    VSS     cap_cmim w=65u l=65u
XC15   VOUT    VSS     cap_cmim w=65u l=65u
XC16   VOUT    VSS     cap_cmim w=65u l=65u
.ends
