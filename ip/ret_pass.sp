* =============================================================================
* ret_pass.sp               retention pass units, binary weighted
* =============================================================================
.subckt ret_pass RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 VIN VOUT

* unit groups, one finger a unit
*   0.3 um by 2 um runs in triode across the band. One unit carries 2.9 uA
*   at ss_cold with 0.25 V across it, so the full code of 255 units clears
*   0.6 mA there, and 5.3 uA at ff_hot with 0.57 V, a step of 5.3 mV in one
*   period on 100 pF. A 2.5 um unit would miss the full-code row.
XMU0   VOUT RC0 VIN VIN sg13_lv_pmos w=0.3u  l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMU1   VOUT RC1 VIN VIN sg13_lv_pmos w=0.6u  l=2u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMU2   VOUT RC2 VIN VIN sg13_lv_pmos w=1.2u  l=2u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XMU3   VOUT RC3 VIN VIN sg13_lv_pmos w=2.4u  l=2u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XMU4   VOUT RC4 VIN VIN sg13_lv_pmos w=4.8u  l=2u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
XMU5   VOUT RC5 VIN VIN sg13_lv_pmos w=9.6u  l=2u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u
XMU6   VOUT RC6 VIN VIN sg13_lv_pmos w=19.2u l=2u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u
XMU7   VOUT RC7 VIN VIN sg13_lv_pmos w=38.4u l=2u ng=128 as=7.386p ad=7.296p ps=88.24u pd=87.04u

* wire load of the gate lines, about 0.1 fF a um along the row
CW0    RC0  VIN 1f
CW1    RC1  VIN 1f
CW2    RC2  VIN 1f
CW3    RC3  VIN 2f
CW4    RC4  VIN 2f
CW5    RC5  VIN 4f
CW6    RC6  VIN 7f
CW7    RC7  VIN 14f
CW8    VOUT VIN 10f
.ends
