* three fingers of one pMOS (one with source and drain swapped), one nMOS and a wiring cap
.subckt cell d g s vdd vss
C0 d vss 1.5e-15
X0 d g s vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.3p ps=2.4u w=1u l=0.13u pre_layout=0
X1 s g d vdd sg13_lv_pmos ad=0.3p pd=2.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X2 d g s vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.3p ps=2.4u w=1u l=0.13u pre_layout=0
X3 d g vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
.ends
