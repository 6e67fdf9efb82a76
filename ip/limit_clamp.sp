* =============================================================================
* limit_clamp.sp            replica series device and gate clamp
* =============================================================================
.subckt limit_clamp RD EQ SNS CLAMP GATE VIN VSS

* series device, source and well on RD
*   wide so that 33 uA passes with EQ near its floor into a short
XMS    SNS     EQ      RD      RD    sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* gate clamp, twice the comparator's diode
*   a low mirror gain keeps the limit loop's crossover near 5 MHz
XMCL   GATE    CLAMP   VIN     VIN   sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads, removed once drawn
CWR    RD      0       10f
CWE    EQ      0       10f
.ends
