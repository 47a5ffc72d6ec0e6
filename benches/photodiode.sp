.subckt photodiode PD IN VSS
cpd PD VSS 177f   ; photodiode junction
cnear PD VSS 50f   ; photodiode-side bond pad
lbw PD IN {lbw}   ; bond wire, 0.8 nH/mm
cfar IN VSS 50f   ; receiver-side bond pad
.ends photodiode
