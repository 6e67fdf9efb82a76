* four parallel fingers in both orientations, a replica and a longer finger
.subckt pass GATE VIN VOUT RD
X0 VOUT GATE VIN VIN sg13_lv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=1u l=0.2u pre_layout=0
X1 VIN GATE VOUT VIN sg13_lv_pmos ad=0.5p pd=5u as=0.2p ps=2u w=1u l=0.2u pre_layout=0
X2 VOUT GATE VIN VIN sg13_lv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=1u l=0.2u pre_layout=0
X3 RD GATE VIN VIN sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.2u pre_layout=0
X4 VOUT GATE VIN VIN sg13_lv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=2u l=0.2u ng=2 pre_layout=0
X5 VOUT GATE VIN VIN sg13_lv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=1u l=0.3u pre_layout=0
Cw0 GATE VIN 1e-15
.ends pass
