.subckt block A Y BIAS VDD VSS
xsink Y BIAS VSS VSS sg13_hv_nmos w=15u l=1u ng=3   ; three fingers
xload VDD Y VSS rppd w=1u l=4u
xqa VDD A e VSS npn13G2 Nx=1
xqb VDD A e VSS npn13G2 Nx=1
xpull Y VSS VSS VSS sg13_hv_nmos w=1u l=1u
.ends block
