* =============================================================================
* pass.sp                   PMOS pass array with its replica finger
* =============================================================================
.subckt pass GATE VIN VOUT RD

* pass array, 640 fingers of 1 um
*   L = 0.2 um keeps leakage near 1 uA at ff_hot, and 640 um carries 10 mA
*   at ss_hot with the gate at 0.3 V and 0.22 V across the device
XMP1   VOUT    GATE    VIN     VIN   sg13_lv_pmos w=80u l=0.2u ng=80 as=15.5p ad=15.2p ps=113u pd=110.4u
XMP2   VOUT    GATE    VIN     VIN   sg13_lv_pmos w=80u l=0.2u ng=80 as=15.5p ad=15.2p ps=113u pd=110.4u
XMP3   VOUT    GATE    VIN     VIN   sg13_lv_pmos w=80u l=0.2u ng=80 as=15.5p ad=15.2p ps=113u pd=110.4u
XMP4   VOUT    GATE    VIN     VIN   sg13_lv_pmos w=80u l=0.2u ng=80 as=15.5p ad=15.2p ps=113u pd=110.4u
XMP5   VOUT    GATE    VIN     VIN   sg13_lv_pmos w=80u l=0.2u ng=80 as=15.5p ad=15.2p ps=113u pd=110.4u
XMP6   VOUT    GATE    VIN     VIN   sg13_lv_pmos w=80u l=0.2u ng=80 as=15.5p ad=15.2p ps=113u pd=110.4u
XMP7   VOUT    GATE    VIN     VIN   sg13_lv_pmos w=80u l=0.2u ng=80 as=15.5p ad=15.2p ps=113u pd=110.4u
XMP8   VOUT    GATE    VIN     VIN   sg13_lv_pmos w=80u l=0.2u ng=80 as=15.5p ad=15.2p ps=113u pd=110.4u

* replica, one finger of the same size
XMR    RD      GATE    VIN     VIN   sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
