* block, extracted by Magic
.subckt block A Y BIAS VDD VSS
X0 Y BIAS VSS VSS sg13_hv_nmos ad=1p pd=5.4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 VSS BIAS Y VSS sg13_hv_nmos ad=2p pd=6u as=1p ps=5.4u w=5u l=1u pre_layout=0
X2 Y BIAS VSS VSS sg13_hv_nmos ad=1p pd=5.4u
+ as=2p ps=6u w=5u l=1u pre_layout=0
X3 Y VSS VSS VSS sg13_hv_nmos ad=0.3p pd=1.6u as=0.3p ps=1.6u w=1u l=1u pre_layout=0
X4 VDD n1 VSS rppd l=2u w=1u b=0
X5 n1 Y VSS rppd l=2u w=1u b=0
X6 VDD A e VSS npn13g2 nx=1
X7 VDD A e VSS npn13g2 nx=1
Cw0 Y VSS 2.5e-15
.ends block
